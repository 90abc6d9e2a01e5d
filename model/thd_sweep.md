# THD of the model over gain and frequency

Written by scripts/thd_sweep.py (`make thd-sweep`) at commit d3b548d (with uncommitted changes) on 2026-12-26 04:24 UTC.
Each corner's parameters come from the model bench's fit at that corner. In the first range
(gains 1 to 8) the output is a 1.3 Vpp sine around VREF, and in the second range
(gains -1/2 to -1/16) the input is a 1.3 Vpp sine around VREF, into 10 kOhm and
10 pF. THD is over harmonics 2 to 10 of the last two of three periods, simulated with
reltol 1e-5.

## tt

| Gain | 0.1 kHz | 1 kHz | 5 kHz | 10 kHz | 20 kHz |
|---|---|---|---|---|---|
| 1 | -126.14 dB | -106.75 dB | -92.78 dB | -86.78 dB | -80.81 dB |
| 2 | -119.46 dB | -100.04 dB | -86.07 dB | -80.07 dB | -74.1 dB |
| 4 | -113.53 dB | -94.1 dB | -80.13 dB | -74.13 dB | -68.18 dB |
| 8 | -107.91 dB | -88.48 dB | -74.52 dB | -68.54 dB | -62.67 dB |
| -1/2 | -142.14 dB | -122.85 dB | -108.87 dB | -102.89 dB | -97.0 dB |
| -1/4 | -154.0 dB | -135.0 dB | -121.04 dB | -115.02 dB | -109.06 dB |
| -1/8 | -160.53 dB | -143.2 dB | -129.21 dB | -123.2 dB | -117.19 dB |
| -1/16 | -164.65 dB | -150.46 dB | -136.02 dB | -129.98 dB | -124.02 dB |

## ss_cold

| Gain | 0.1 kHz | 1 kHz | 5 kHz | 10 kHz | 20 kHz |
|---|---|---|---|---|---|
| 1 | -118.88 dB | -99.45 dB | -85.49 dB | -79.49 dB | -73.56 dB |
| 2 | -112.8 dB | -93.39 dB | -79.43 dB | -73.43 dB | -67.5 dB |
| 4 | -106.64 dB | -87.22 dB | -73.26 dB | -67.27 dB | -61.38 dB |
| 8 | -100.76 dB | -81.33 dB | -67.38 dB | -61.44 dB | -55.74 dB |
| -1/2 | -140.86 dB | -121.67 dB | -107.72 dB | -101.79 dB | -96.14 dB |
| -1/4 | -156.13 dB | -136.4 dB | -122.48 dB | -116.52 dB | -110.77 dB |
| -1/8 | -163.96 dB | -145.7 dB | -131.67 dB | -125.67 dB | -119.71 dB |
| -1/16 | -166.08 dB | -153.46 dB | -138.72 dB | -132.84 dB | -126.72 dB |

## ff_hot

| Gain | 0.1 kHz | 1 kHz | 5 kHz | 10 kHz | 20 kHz |
|---|---|---|---|---|---|
| 1 | -133.84 dB | -115.55 dB | -101.58 dB | -95.57 dB | -89.57 dB |
| 2 | -128.42 dB | -110.25 dB | -96.3 dB | -90.29 dB | -84.32 dB |
| 4 | -122.56 dB | -104.36 dB | -90.4 dB | -84.4 dB | -78.45 dB |
| 8 | -116.99 dB | -98.77 dB | -84.82 dB | -78.83 dB | -72.92 dB |
| -1/2 | -150.41 dB | -133.32 dB | -119.38 dB | -113.4 dB | -107.52 dB |
| -1/4 | -161.32 dB | -146.07 dB | -131.86 dB | -125.81 dB | -119.89 dB |
| -1/8 | -162.02 dB | -151.63 dB | -139.96 dB | -134.34 dB | -128.21 dB |
| -1/16 | -156.77 dB | -155.33 dB | -146.77 dB | -140.49 dB | -134.95 dB |

## Against the transistors

The thd bench (gain 1, 10 kHz, 1.3 Vpp) at each corner, from `signoff sim signoff/amprailgain.toml thd --corner CORNER --samples 0`, against the model at the same point.

| Corner | Transistors | Model | Model less transistors |
|---|---|---|---|
| tt | -75.06 dB | -86.78 dB | -11.72 dB |
| ss_cold | -72.32 dB | -79.49 dB | -7.17 dB |
| ff_hot | -79.76 dB | -95.57 dB | -15.81 dB |

## Failures

None.
