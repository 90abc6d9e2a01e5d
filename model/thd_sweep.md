# THD of the model over gain and frequency

Written by scripts/thd_sweep.py (`make thd-sweep`) at commit e56856f on 2026-12-25 14:50 UTC.
Each corner's parameters come from the model bench's fit at that corner. The output is a
1.3 Vpp sine around VREF into 10 kOhm and 10 pF, THD over harmonics 2 to 10 of the
last two of three periods, simulated with reltol 1e-5.

## tt

| Gain | 0.1 kHz | 1 kHz | 5 kHz | 10 kHz | 20 kHz |
|---|---|---|---|---|---|
| 1 | -104.71 dB | -100.32 dB | -88.17 dB | -82.23 dB | -76.26 dB |
| 2 | -98.85 dB | -94.63 dB | -82.58 dB | -76.64 dB | -70.68 dB |
| 4 | -93.11 dB | -89.01 dB | -77.02 dB | -71.1 dB | -65.16 dB |
| 8 | -87.54 dB | -83.51 dB | -71.57 dB | -65.67 dB | -59.81 dB |

## ss_cold

| Gain | 0.1 kHz | 1 kHz | 5 kHz | 10 kHz | 20 kHz |
|---|---|---|---|---|---|
| 1 | -99.67 dB | -95.27 dB | -83.11 dB | -77.18 dB | -71.24 dB |
| 2 | -93.61 dB | -89.31 dB | -77.22 dB | -71.29 dB | -65.36 dB |
| 4 | -87.81 dB | -83.58 dB | -71.52 dB | -65.61 dB | -59.73 dB |
| 8 | -82.18 dB | -77.97 dB | -65.94 dB | -60.08 dB | -54.4 dB |

## ff_hot

| Gain | 0.1 kHz | 1 kHz | 5 kHz | 10 kHz | 20 kHz |
|---|---|---|---|---|---|
| 1 | -106.93 dB | -104.92 dB | -94.91 dB | -89.1 dB | -83.15 dB |
| 2 | -101.28 dB | -99.39 dB | -89.59 dB | -83.8 dB | -77.87 dB |
| 4 | -95.51 dB | -93.62 dB | -83.81 dB | -78.03 dB | -72.1 dB |
| 8 | -89.96 dB | -88.07 dB | -78.27 dB | -72.49 dB | -66.61 dB |

## Against the transistors

The thd bench (gain 1, 10 kHz, 1.3 Vpp) at each corner, from `signoff sim signoff/amprailgain.toml thd --corner CORNER --samples 0`, against the model at the same point.

| Corner | Transistors | Model | Model less transistors |
|---|---|---|---|
| tt | -76.91 dB | -82.23 dB | -5.32 dB |
| ss_cold | -71.91 dB | -77.18 dB | -5.27 dB |
| ff_hot | -83.27 dB | -89.1 dB | -5.83 dB |

## Failures

None.
