# Datasheet figures

These are the figures of the whole amplifier that no row of the specification gives, simulated at the three sign-off corners. In every bench the core is simulated as extracted from its layout and the other blocks from their schematics, and the amplifier drives 10 kOhm to VREF and 10 pF, with INP fed through 1 kOhm and VREF from VDD/2 through 100 Ohm. The transient benches ramp VDD with RSTN held low and release it after the ramp. The AC and noise benches hold RSTN low instead, which leaves the logic in the state it has after a release with the serial port idle.

| Bench | Deck | Conditions |
|---|---|---|
| gm | benches/gm.sp | total input gm over common mode, ATEST at VSS, levels at most 50 mV apart |
| cmrr | benches/datasheet/cmrr.sp | gain 1, INP and VREF together from 0.1 V to VDD-0.1 V in steps of at most 0.1 V |
| range | benches/datasheet/range.sp | gain 1 with INP ramped out to either rail, gain 8 with OUT asked past either rail, 10 mV/us at OUT |
| step | benches/datasheet/step.sp | OUT from 0.1 V to VDD-0.1 V and back at gains 1 and 8 |
| overload | benches/datasheet/overload.sp | OUT driven into either rail for 10 us at gain 8 (INP 0.3 V from VREF) and gain 1 (INP at VSS or VDD) |
| response | benches/datasheet/response.sp | gain 1 at 0.1 V, VDD/2 and VDD-0.1 V, gains 2, 4 and 8 at VDD/2, with AC on INP and then on VDD |
| noise_density | benches/datasheet/noise_density.sp | gain 8 at VDD/2, 10 Hz to 1 MHz, referred to the input by the gain at the pins |

CMRR is the span of common mode over the largest change of the offset (OUT - INP) across it, with VREF at the common mode so that no current flows in the load. PSRR is referred to the input, the closed-loop gain over the gain from VDD to OUT. The input range is the lowest and highest INP at gain 1, and the output swing the lowest and highest OUT at gain 8, between which the slope of OUT against INP over 25 mV of OUT stays within 1 % of the gain, the criterion of the function row. Settling is to 0.1 % of the step, and overload recovery is the time from the input's return until OUT stays within 1 % of the step back to its final value. Slew rate is read between 20 % and 80 % of the gain 1 step.

The Netlist and Status columns are the sign-off command's wording, which reads "schematic" whenever any block of a deck comes from its schematic. The core is the extracted one in every run here.

## Results

Written by scripts/datasheet_table.py from `signoff sim datasheet/characterize.toml gm cmrr range step overload response noise_density -j 2 --out build/datasheet`, run on 2026-12-25 15:21 UTC at commit 892bb94 (clean).

The first table gives the worst of each figure over the corners. Every row is a stretch row, which gates nothing, and a bound is shown only where the specification gives one.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| total input gm from its mid-supply value, common mode 0.1 V to VDD-0.1 V in steps of at most 50 mV | at most 10 | 2.6652 | % | ff_hot levels=1 step=0.05 | 1.4594 | 2.6652 | met on the schematic (stretch) |
| total input gm at mid-supply common mode | no limit | 330.56 | uS | tt levels=1 step=0.05 | 295.38 | 376.32 | measured on the schematic (stretch) |
| CMRR at gain 1, offset spread over 0.1 V to VDD-0.1 V against the span, VREF at the common mode | no limit | 89.75 | dB | tt | 81.69 | 89.75 | measured on the schematic (stretch) |
| lowest CMRR between neighbouring common-mode levels | no limit | 76.64 | dB | tt | 69.36 | 79.51 | measured on the schematic (stretch) |
| common mode of the lowest local CMRR | no limit | 1.65 | V | tt | 1.476 | 1.831 | measured on the schematic (stretch) |
| PSRR from VDD at 1 kHz, input-referred, worst of gain 1 at three common modes and gain 8 | no limit | 57.45 | dB | tt | 57.45 | 63.44 | measured on the schematic (stretch) |
| PSRR from VDD at 10 kHz, input-referred, same cases | no limit | 44.4 | dB | tt | 44.13 | 45.59 | measured on the schematic (stretch) |
| PSRR from VDD at 1 kHz, gain 8 | no limit | 77.62 | dB | tt | 75.68 | 78.6 | measured on the schematic (stretch) |
| PSRR from VDD at 10 kHz, gain 8 | no limit | 57.66 | dB | tt | 55.71 | 59.88 | measured on the schematic (stretch) |
| slew rate at gain 1, rising, 20 % to 80 % of a 0.1 V to VDD-0.1 V step | no limit | 1.932 | V/us | tt | 1.252 | 3.264 | measured on the schematic (stretch) |
| slew rate at gain 1, falling, same step | no limit | 2.476 | V/us | tt | 1.461 | 4.283 | measured on the schematic (stretch) |
| settling to 0.1 % of a full-scale step at gain 1, worse edge | no limit | 1.4506 | us | tt | 1.096 | 1.5732 | measured on the schematic (stretch) |
| overshoot of a full-scale step at gain 1, worse edge | no limit | 0.268 | % | tt | 0.226 | 0.369 | measured on the schematic (stretch) |
| settling to 0.1 % of a full-scale step at gain 8, worse edge | no limit | 4.1648 | us | tt | 3.4638 | 4.6846 | measured on the schematic (stretch) |
| overshoot of a full-scale step at gain 8, worse edge | no limit | 0 | % | tt | 0 | 0 | measured on the schematic (stretch) |
| return to within 1 % of the final value after OUT is driven into either rail, gains 1 and 8 | no limit | 2.3574 | us | tt | 1.7493 | 2.9333 | measured on the schematic (stretch) |
| lowest INP at gain 1 with the local gain within 1 %, into 10 kOhm | at most 0.1 | 0.06213 | V | ff_hot | 0.05205 | 0.06213 | met on the schematic (stretch) |
| distance of the highest such INP from VDD | at most 0.1 | 0.09792 | V | ss_cold | 0.08776 | 0.09792 | met on the schematic (stretch) |
| lowest OUT at gain 8 with the local gain within 1 %, into 10 kOhm | at most 0.1 | 0.1381 | V | ff_hot | 0.09461 | 0.1381 | missed on the schematic (stretch) |
| distance of the highest such OUT from VDD | at most 0.1 | 0.2543 | V | ff_hot | 0.2035 | 0.2543 | missed on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 1, mid-supply | no limit | 3080.5 | kHz | tt | 2490.4 | 3812 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 1, common mode 0.1 V | no limit | 2494.3 | kHz | tt | 2097.7 | 2829.1 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 1, common mode VDD-0.1 V | no limit | 1520 | kHz | tt | 1469.5 | 1657.5 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 2 | no limit | 1959.5 | kHz | tt | 1488.4 | 2557 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 4 | no limit | 903.99 | kHz | tt | 680.7 | 1235.4 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 8 | no limit | 415.79 | kHz | tt | 319.58 | 559.01 | measured on the schematic (stretch) |
| largest closed-loop peaking over the six cases | no limit | 0 | dB | tt | 0 | 0.054 | measured on the schematic (stretch) |
| input noise density at gain 8, 1 kHz | no limit | 30.24 | nV/rtHz | tt | 27.97 | 32.75 | measured on the schematic (stretch) |
| input noise density at gain 8, 10 kHz | at most 40 | 22.87 | nV/rtHz | ff_hot | 20.05 | 22.87 | met on the schematic (stretch) |
| input noise at gain 8, 10 Hz to 10 kHz, rms | no limit | 2.928 | uV | tt | 2.702 | 3.177 | measured on the schematic (stretch) |

### At each corner

| Row | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|
| gm_curve | 1.45939 | 1.8391 | 2.66515 | % | schematic |
| gm_mid | 330.56 | 295.38 | 376.324 | uS | schematic |
| cmrr | 89.75 | 89.66 | 81.69 | dB | schematic |
| cmrr_local | 76.64 | 79.51 | 69.36 | dB | schematic |
| cmrr_local_cm | 1.65 | 1.476 | 1.831 | V | schematic |
| psrr_1k | 57.45 | 60.5 | 63.44 | dB | schematic |
| psrr_10k | 44.4 | 45.59 | 44.13 | dB | schematic |
| psrr_gain8_1k | 77.62 | 75.68 | 78.6 | dB | schematic |
| psrr_gain8_10k | 57.66 | 55.71 | 59.88 | dB | schematic |
| slew_rise | 1.932 | 1.252 | 3.264 | V/us | schematic |
| slew_fall | 2.476 | 1.461 | 4.283 | V/us | schematic |
| settle_gain1 | 1.4506 | 1.5732 | 1.096 | us | schematic |
| overshoot_gain1 | 0.268 | 0.369 | 0.226 | % | schematic |
| settle_gain8 | 4.1648 | 4.6846 | 3.4638 | us | schematic |
| overshoot_gain8 | 0.0 | 0.0 | 0.0 | % | schematic |
| overload_recovery | 2.3574 | 2.9333 | 1.7493 | us | schematic |
| input_low | 0.05709 | 0.05205 | 0.06213 | V | schematic |
| input_high_headroom | 0.09787 | 0.09792 | 0.08776 | V | schematic |
| output_low | 0.1159 | 0.09461 | 0.1381 | V | schematic |
| output_high_headroom | 0.2262 | 0.2035 | 0.2543 | V | schematic |
| bandwidth_gain1 | 3080.5 | 2490.4 | 3812.0 | kHz | schematic |
| bandwidth_gain1_low | 2494.3 | 2097.7 | 2829.1 | kHz | schematic |
| bandwidth_gain1_high | 1520.0 | 1469.5 | 1657.5 | kHz | schematic |
| bandwidth_gain2 | 1959.5 | 1488.4 | 2557.0 | kHz | schematic |
| bandwidth_gain4 | 903.99 | 680.7 | 1235.4 | kHz | schematic |
| bandwidth_gain8 | 415.79 | 319.58 | 559.01 | kHz | schematic |
| peaking | 0.0 | 0.0 | 0.054 | dB | schematic |
| noise_1k | 30.24 | 27.97 | 32.75 | nV/rtHz | schematic |
| noise_10k | 21.46 | 20.05 | 22.87 | nV/rtHz | schematic |
| noise_rms | 2.928 | 2.702 | 3.177 | uV | schematic |

### Every figure printed

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gm | dev_pct | 1.45939 | 1.8391 | 2.66515 |
| gm | dev_atest_vss_pct | 1.45939 | 1.8391 | 2.66515 |
| gm | mid_us | 330.56 | 295.38 | 376.324 |
| gm | min_us | 327.991 | 289.948 | 370.997 |
| gm | max_us | 335.385 | 298.11 | 386.354 |
| cmrr | cmrr_db | 89.75 | 89.66 | 81.69 |
| cmrr | cmrr_local_min_db | 76.64 | 79.51 | 69.36 |
| cmrr | cmrr_local_min_cm_v | 1.65 | 1.476 | 1.831 |
| cmrr | offset_spread_uv | 52.06 | 46.67 | 146.5 |
| noise_density | en_10_nv | 326.3 | 295 | 363.3 |
| noise_density | en_100_nv | 86.42 | 78.64 | 95.57 |
| noise_density | en_1k_nv | 30.24 | 27.97 | 32.75 |
| noise_density | en_10k_nv | 21.46 | 20.05 | 22.87 |
| noise_density | en_100k_nv | 20.88 | 19.57 | 22.18 |
| noise_density | en_rms_10_10k_uv | 2.928 | 2.702 | 3.177 |
| overload | recover_g8_high_us | 2.3574 | 2.7977 | 1.7493 |
| overload | overshoot_g8_high_pct | 0.005 | 0.006 | 0.005 |
| overload | recover_g8_low_us | 2.2788 | 2.9333 | 1.6583 |
| overload | overshoot_g8_low_pct | 0.000 | 0.000 | 0.006 |
| overload | recover_g1_high_us | 0.78395 | 1.014 | 0.56404 |
| overload | overshoot_g1_high_pct | 1.219 | 0.028 | 2.423 |
| overload | recover_g1_low_us | 0.6556 | 0.82567 | 0.52488 |
| overload | overshoot_g1_low_pct | 9.844 | 3.749 | 10.562 |
| overload | recover_g8_max_us | 2.3574 | 2.9333 | 1.7493 |
| overload | overshoot_g8_max_pct | 0.005 | 0.006 | 0.006 |
| overload | recover_g1_max_us | 0.78395 | 1.014 | 0.56404 |
| overload | overshoot_g1_max_pct | 9.844 | 3.749 | 10.562 |
| overload | recover_max_us | 2.3574 | 2.9333 | 1.7493 |
| overload | overshoot_max_pct | 9.844 | 3.749 | 10.562 |
| range | in_low_v | 0.05709 | 0.05205 | 0.06213 |
| range | in_low_headroom_v | 0.05709 | 0.05205 | 0.06213 |
| range | in_high_v | 1.702 | 1.522 | 1.892 |
| range | in_high_headroom_v | 0.09787 | 0.09792 | 0.08776 |
| range | out_low_v | 0.1159 | 0.09461 | 0.1381 |
| range | out_low_headroom_v | 0.1159 | 0.09461 | 0.1381 |
| range | out_high_v | 1.574 | 1.417 | 1.726 |
| range | out_high_headroom_v | 0.2262 | 0.2035 | 0.2543 |
| response | gain_g1_low | 0.99983 | 0.9999 | 0.99954 |
| response | f3db_g1_low_khz | 2494.3 | 2097.7 | 2829.1 |
| response | peaking_g1_low_db | 0.000 | 0.000 | 0.000 |
| response | gain_g1_mid | 0.99995 | 0.99992 | 0.99994 |
| response | f3db_g1_mid_khz | 3080.5 | 2490.4 | 3812 |
| response | peaking_g1_mid_db | 0.000 | 0.000 | 0.054 |
| response | gain_g1_high | 0.99871 | 0.99909 | 1.0001 |
| response | f3db_g1_high_khz | 1520 | 1469.5 | 1657.5 |
| response | peaking_g1_high_db | 0.000 | 0.000 | 0.000 |
| response | gain_g2 | 1.9998 | 1.9997 | 1.9998 |
| response | f3db_g2_khz | 1959.5 | 1488.4 | 2557 |
| response | peaking_g2_db | 0.000 | 0.000 | 0.000 |
| response | gain_g4 | 3.9992 | 3.9988 | 3.9991 |
| response | f3db_g4_khz | 903.99 | 680.7 | 1235.4 |
| response | peaking_g4_db | 0.000 | 0.000 | 0.000 |
| response | gain_g8 | 7.9969 | 7.9952 | 7.9966 |
| response | f3db_g8_khz | 415.79 | 319.58 | 559.01 |
| response | peaking_g8_db | 0.000 | 0.000 | 0.000 |
| response | peaking_max_db | 0.000 | 0.000 | 0.054 |
| response | psrr_g1_low_1k_db | 76.51 | 74.68 | 76.89 |
| response | psrr_g1_low_10k_db | 56.78 | 54.97 | 58.8 |
| response | psrr_g1_mid_1k_db | 76.62 | 74.71 | 77.62 |
| response | psrr_g1_mid_10k_db | 56.65 | 54.74 | 58.83 |
| response | psrr_g1_high_1k_db | 57.45 | 60.5 | 63.44 |
| response | psrr_g1_high_10k_db | 44.4 | 45.59 | 44.13 |
| response | psrr_g8_1k_db | 77.62 | 75.68 | 78.6 |
| response | psrr_g8_10k_db | 57.66 | 55.71 | 59.88 |
| response | psrr_1k_db | 57.45 | 60.5 | 63.44 |
| response | psrr_10k_db | 44.4 | 45.59 | 44.13 |
| response | psrr_band_min_db | 44.4 | 45.59 | 44.13 |
| step | settle_g1_rise_us | 0.9784 | 1.1588 | 0.95431 |
| step | overshoot_g1_rise_pct | 0.196 | 0.039 | 0.216 |
| step | settle_g1_fall_us | 1.4506 | 1.5732 | 1.096 |
| step | overshoot_g1_fall_pct | 0.268 | 0.369 | 0.226 |
| step | settle_g8_rise_us | 4.1648 | 4.6846 | 3.4638 |
| step | overshoot_g8_rise_pct | 0.000 | 0.000 | 0.000 |
| step | settle_g8_fall_us | 2.8885 | 3.6091 | 2.2895 |
| step | overshoot_g8_fall_pct | 0.000 | 0.000 | 0.000 |
| step | settle_g1_max_us | 1.4506 | 1.5732 | 1.096 |
| step | overshoot_g1_max_pct | 0.268 | 0.369 | 0.226 |
| step | settle_g8_max_us | 4.1648 | 4.6846 | 3.4638 |
| step | overshoot_g8_max_pct | 0.000 | 0.000 | 0.000 |
| step | settle_max_us | 4.1648 | 4.6846 | 3.4638 |
| step | overshoot_max_pct | 0.268 | 0.369 | 0.226 |
| step | slew_rise_v_us | 1.932 | 1.252 | 3.264 |
| step | slew_fall_v_us | 2.476 | 1.461 | 4.283 |
| step | slew_min_v_us | 1.932 | 1.252 | 3.264 |

### Failures

No run printed a failure.
