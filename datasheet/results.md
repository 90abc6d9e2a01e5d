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
| test_settle | benches/datasheet/test_settle.sp | gain 8 asked for, 100 pF on ATEST, each test route selected by one frame with ATEST at VSS and INP held at 0.1 V or at VDD-0.1 V |

CMRR is the span of common mode over the largest change of the offset (OUT - INP) across it, with VREF at the common mode so that no current flows in the load. PSRR is referred to the input, the closed-loop gain over the gain from VDD to OUT. The input range is the lowest and highest INP at gain 1, and the output swing the lowest and highest OUT at gain 8, between which the slope of OUT against INP over 25 mV of OUT stays within 1 % of the gain, the criterion of the function row. Settling is to 0.1 % of the step, and overload recovery is the time from the input's return until OUT stays within 1 % of the step back to its final value. Slew rate is read between 20 % and 80 % of the gain 1 step. The test pin's settling is the time from CSN rising at the end of the frame until ATEST stays within 5 mV of its value at the end of the run, 128 us later.

The Netlist and Status columns are the sign-off command's wording, which reads "schematic" whenever any block of a deck comes from its schematic. The core is the extracted one in every run here.

## Results

Written by scripts/datasheet_table.py from `signoff sim datasheet/characterize.toml gm cmrr range step overload response noise_density test_settle -j 6 --out build/datasheet`, run on 2026-12-27 04:45 UTC at commit 8dfd9ab (clean).

The first table gives the worst of each figure over the corners. Every row is a stretch row, which gates nothing, and a bound is shown only where the specification gives one.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| total input gm from its mid-supply value, common mode 0.1 V to VDD-0.1 V in steps of at most 50 mV | at most 10 | 3.0997 | % | ss_cold levels=1 step=0.05 | 1.0378 | 3.0997 | met on the schematic (stretch) |
| total input gm at mid-supply common mode | no limit | 342.16 | uS | tt levels=1 step=0.05 | 307.64 | 388.25 | measured on the schematic (stretch) |
| CMRR at gain 1, offset spread over 0.1 V to VDD-0.1 V against the span, VREF at the common mode | no limit | 73.96 | dB | tt | 67.96 | 86.24 | measured on the schematic (stretch) |
| lowest CMRR between neighbouring common-mode levels | no limit | 57.66 | dB | tt | 52.94 | 71.91 | measured on the schematic (stretch) |
| common mode of the lowest local CMRR | no limit | 0.35 | V | tt | 0.3472 | 0.4106 | measured on the schematic (stretch) |
| PSRR from VDD at 1 kHz, input-referred, worst of gain 1 at three common modes and gain 8 | no limit | 64.41 | dB | tt | 55.36 | 64.41 | measured on the schematic (stretch) |
| PSRR from VDD at 10 kHz, input-referred, same cases | no limit | 44.75 | dB | tt | 43.81 | 45.78 | measured on the schematic (stretch) |
| PSRR from VDD at 1 kHz, gain 8 | no limit | 76.89 | dB | tt | 70.34 | 79.85 | measured on the schematic (stretch) |
| PSRR from VDD at 10 kHz, gain 8 | no limit | 57.69 | dB | tt | 55.72 | 59.85 | measured on the schematic (stretch) |
| slew rate at gain 1, rising, 20 % to 80 % of a 0.1 V to VDD-0.1 V step | no limit | 1.932 | V/us | tt | 1.219 | 3.312 | measured on the schematic (stretch) |
| slew rate at gain 1, falling, same step | no limit | 2.584 | V/us | tt | 1.565 | 4.501 | measured on the schematic (stretch) |
| settling to 0.1 % of a full-scale step at gain 1, worse edge | no limit | 1.3006 | us | tt | 1.3006 | 2.6437 | measured on the schematic (stretch) |
| overshoot of a full-scale step at gain 1, worse edge | no limit | 2.569 | % | tt | 2.569 | 3.56 | measured on the schematic (stretch) |
| settling to 0.1 % of a full-scale step at gain 8, worse edge | no limit | 4.1919 | us | tt | 3.5712 | 4.662 | measured on the schematic (stretch) |
| overshoot of a full-scale step at gain 8, worse edge | no limit | 0 | % | tt | 0 | 0 | measured on the schematic (stretch) |
| return to within 1 % of the final value after OUT is driven into either rail, gains 1 and 8 | no limit | 2.4444 | us | tt | 1.7953 | 3.0122 | measured on the schematic (stretch) |
| lowest INP at gain 1 with the local gain within 1 %, into 10 kOhm | at most 0.1 | 0.05719 | V | ff_hot | 0.04211 | 0.05719 | met on the schematic (stretch) |
| distance of the highest such INP from VDD | at most 0.1 | 0.08815 | V | tt | 0.07791 | 0.08815 | met on the schematic (stretch) |
| lowest OUT at gain 8 with the local gain within 1 %, into 10 kOhm | at most 0.1 | 0.1084 | V | ff_hot | 0.07986 | 0.1084 | missed on the schematic (stretch) |
| distance of the highest such OUT from VDD | at most 0.1 | 0.2493 | V | ff_hot | 0.1934 | 0.2493 | missed on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 1, mid-supply | no limit | 3035.3 | kHz | tt | 2504.9 | 3783.3 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 1, common mode 0.1 V | no limit | 2353.1 | kHz | tt | 1932.6 | 2830.5 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 1, common mode VDD-0.1 V | no limit | 1521.2 | kHz | tt | 1479.8 | 1614.1 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 2 | no limit | 1958.6 | kHz | tt | 1518.4 | 2555.2 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 4 | no limit | 915.75 | kHz | tt | 700.98 | 1241.4 | measured on the schematic (stretch) |
| closed-loop -3 dB bandwidth at gain 8 | no limit | 423.53 | kHz | tt | 329.27 | 564.82 | measured on the schematic (stretch) |
| largest closed-loop peaking over the six cases | no limit | 0 | dB | tt | 0 | 0.038 | measured on the schematic (stretch) |
| input noise density at gain 8, 1 kHz | no limit | 36.82 | nV/rtHz | tt | 36.82 | 37.73 | measured on the schematic (stretch) |
| input noise density at gain 8, 10 kHz | at most 40 | 23.75 | nV/rtHz | ff_hot | 22.26 | 23.75 | met on the schematic (stretch) |
| input noise at gain 8, 10 Hz to 10 kHz, rms | no limit | 3.458 | uV | tt | 3.458 | 3.588 | measured on the schematic (stretch) |
| ATEST settling to 5 mV after the VSTEER route is selected with ATEST at VSS, INP at 0.1 V, 100 pF on ATEST | no limit | 26.863 | us | tt | 24.905 | 28.425 | measured on the schematic (stretch) |
| the same, VSTEER route, INP at VDD-0.1 V | no limit | 26.878 | us | tt | 23.798 | 28.913 | measured on the schematic (stretch) |
| the same, VTAIL route, INP at 0.1 V | no limit | 74.383 | us | tt | 66.368 | 84.923 | measured on the schematic (stretch) |
| the same, VTAIL route, INP at VDD-0.1 V | no limit | 46.584 | us | tt | 43.92 | 50.35 | measured on the schematic (stretch) |

### At each corner

| Row | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|
| gm_curve | 1.03778 | 3.09974 | 2.38662 | % | schematic |
| gm_mid | 342.162 | 307.64 | 388.255 | uS | schematic |
| cmrr | 73.96 | 86.24 | 67.96 | dB | schematic |
| cmrr_local | 57.66 | 71.91 | 52.94 | dB | schematic |
| cmrr_local_cm | 0.35 | 0.4106 | 0.3472 | V | schematic |
| psrr_1k | 64.41 | 62.91 | 55.36 | dB | schematic |
| psrr_10k | 44.75 | 45.78 | 43.81 | dB | schematic |
| psrr_gain8_1k | 76.89 | 70.34 | 79.85 | dB | schematic |
| psrr_gain8_10k | 57.69 | 55.72 | 59.85 | dB | schematic |
| slew_rise | 1.932 | 1.219 | 3.312 | V/us | schematic |
| slew_fall | 2.584 | 1.565 | 4.501 | V/us | schematic |
| settle_gain1 | 1.3006 | 1.6227 | 2.6437 | us | schematic |
| overshoot_gain1 | 2.569 | 3.56 | 2.894 | % | schematic |
| settle_gain8 | 4.1919 | 4.662 | 3.5712 | us | schematic |
| overshoot_gain8 | 0.0 | 0.0 | 0.0 | % | schematic |
| overload_recovery | 2.4444 | 3.0122 | 1.7953 | us | schematic |
| input_low | 0.04714 | 0.04211 | 0.05719 | V | schematic |
| input_high_headroom | 0.08815 | 0.07791 | 0.08276 | V | schematic |
| output_low | 0.09621 | 0.07986 | 0.1084 | V | schematic |
| output_high_headroom | 0.2211 | 0.1934 | 0.2493 | V | schematic |
| bandwidth_gain1 | 3035.3 | 2504.9 | 3783.3 | kHz | schematic |
| bandwidth_gain1_low | 2353.1 | 1932.6 | 2830.5 | kHz | schematic |
| bandwidth_gain1_high | 1521.2 | 1479.8 | 1614.1 | kHz | schematic |
| bandwidth_gain2 | 1958.6 | 1518.4 | 2555.2 | kHz | schematic |
| bandwidth_gain4 | 915.75 | 700.98 | 1241.4 | kHz | schematic |
| bandwidth_gain8 | 423.53 | 329.27 | 564.82 | kHz | schematic |
| peaking | 0.0 | 0.0 | 0.038 | dB | schematic |
| noise_1k | 36.82 | 37.71 | 37.73 | nV/rtHz | schematic |
| noise_10k | 22.89 | 22.26 | 23.75 | nV/rtHz | schematic |
| noise_rms | 3.458 | 3.47 | 3.588 | uV | schematic |
| test_settle_steer_low | 26.8632 | 28.4247 | 24.9053 | us | schematic |
| test_settle_steer_high | 26.878 | 28.9126 | 23.7978 | us | schematic |
| test_settle_tail_low | 74.3832 | 84.9232 | 66.3684 | us | schematic |
| test_settle_tail_high | 46.5839 | 50.3502 | 43.9199 | us | schematic |

### Every figure printed

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gm | dev_pct | 1.03778 | 3.09974 | 2.38662 |
| gm | dev_atest_vss_pct | 1.03778 | 3.09974 | 2.38662 |
| gm | mid_us | 342.162 | 307.64 | 388.255 |
| gm | min_us | 340.055 | 298.104 | 388.242 |
| gm | max_us | 345.712 | 313.671 | 397.521 |
| test_settle | steer_low_settle_us | 26.8632 | 28.4247 | 24.9053 |
| test_settle | steer_high_settle_us | 26.878 | 28.9126 | 23.7978 |
| test_settle | tail_high_settle_us | 46.5839 | 50.3502 | 43.9199 |
| test_settle | tail_low_settle_us | 74.3832 | 84.9232 | 66.3684 |
| test_settle | settle_worst_us | 74.3832 | 84.9232 | 66.3684 |
| test_settle | drift_worst_mv | 0.0432 | 0.1315 | 0.0175 |
| test_settle | trace_worst_mv | 0.001 | 0.0002 | 0 |
| cmrr | cmrr_db | 73.96 | 86.24 | 67.96 |
| cmrr | cmrr_local_min_db | 57.66 | 71.91 | 52.94 |
| cmrr | cmrr_local_min_cm_v | 0.35 | 0.4106 | 0.3472 |
| cmrr | offset_spread_uv | 320.6 | 69.21 | 712.2 |
| noise_density | en_10_nv | 406.5 | 403.5 | 431.6 |
| noise_density | en_100_nv | 110.1 | 112 | 114.9 |
| noise_density | en_1k_nv | 36.82 | 37.71 | 37.73 |
| noise_density | en_10k_nv | 22.89 | 22.26 | 23.75 |
| noise_density | en_100k_nv | 21.41 | 20.36 | 22.42 |
| noise_density | en_rms_10_10k_uv | 3.458 | 3.47 | 3.588 |
| overload | recover_g8_high_us | 2.4444 | 2.9584 | 1.7953 |
| overload | overshoot_g8_high_pct | 0.000 | 0.000 | 0.000 |
| overload | recover_g8_low_us | 2.3762 | 3.0122 | 1.7619 |
| overload | overshoot_g8_low_pct | 0.000 | 0.000 | 0.000 |
| overload | recover_g1_high_us | 0.68266 | 0.9733 | 0.55612 |
| overload | overshoot_g1_high_pct | 0.930 | 0.000 | 2.114 |
| overload | recover_g1_low_us | 0.76689 | 0.75809 | 0.55428 |
| overload | overshoot_g1_low_pct | 28.882 | 2.069 | 7.531 |
| overload | recover_g8_max_us | 2.4444 | 3.0122 | 1.7953 |
| overload | overshoot_g8_max_pct | 0.000 | 0.000 | 0.000 |
| overload | recover_g1_max_us | 0.76689 | 0.9733 | 0.55612 |
| overload | overshoot_g1_max_pct | 28.882 | 2.069 | 7.531 |
| overload | recover_max_us | 2.4444 | 3.0122 | 1.7953 |
| overload | overshoot_max_pct | 28.882 | 2.069 | 7.531 |
| range | in_low_v | 0.04714 | 0.04211 | 0.05719 |
| range | in_low_headroom_v | 0.04714 | 0.04211 | 0.05719 |
| range | in_high_v | 1.712 | 1.542 | 1.897 |
| range | in_high_headroom_v | 0.08815 | 0.07791 | 0.08276 |
| range | out_low_v | 0.09621 | 0.07986 | 0.1084 |
| range | out_low_headroom_v | 0.09621 | 0.07986 | 0.1084 |
| range | out_high_v | 1.579 | 1.427 | 1.731 |
| range | out_high_headroom_v | 0.2211 | 0.1934 | 0.2493 |
| response | gain_g1_low | 0.99995 | 1 | 0.99831 |
| response | f3db_g1_low_khz | 2353.1 | 1932.6 | 2830.5 |
| response | peaking_g1_low_db | 0.000 | 0.000 | 0.000 |
| response | gain_g1_mid | 0.99998 | 0.99999 | 0.99998 |
| response | f3db_g1_mid_khz | 3035.3 | 2504.9 | 3783.3 |
| response | peaking_g1_mid_db | 0.000 | 0.000 | 0.038 |
| response | gain_g1_high | 0.9999 | 0.99995 | 1.0015 |
| response | f3db_g1_high_khz | 1521.2 | 1479.8 | 1614.1 |
| response | peaking_g1_high_db | 0.000 | 0.000 | 0.000 |
| response | gain_g2 | 2 | 2 | 1.9999 |
| response | f3db_g2_khz | 1958.6 | 1518.4 | 2555.2 |
| response | peaking_g2_db | 0.000 | 0.000 | 0.002 |
| response | gain_g4 | 3.9999 | 3.9999 | 3.9999 |
| response | f3db_g4_khz | 915.75 | 700.98 | 1241.4 |
| response | peaking_g4_db | 0.000 | 0.000 | 0.000 |
| response | gain_g8 | 7.9997 | 7.9997 | 7.9996 |
| response | f3db_g8_khz | 423.53 | 329.27 | 564.82 |
| response | peaking_g8_db | 0.000 | 0.000 | 0.000 |
| response | peaking_max_db | 0.000 | 0.000 | 0.038 |
| response | psrr_g1_low_1k_db | 67.49 | 68.65 | 64.46 |
| response | psrr_g1_low_10k_db | 56.48 | 54.85 | 57.88 |
| response | psrr_g1_mid_1k_db | 75.94 | 69.56 | 78.79 |
| response | psrr_g1_mid_10k_db | 56.68 | 54.75 | 58.79 |
| response | psrr_g1_high_1k_db | 64.41 | 62.91 | 55.36 |
| response | psrr_g1_high_10k_db | 44.75 | 45.78 | 43.81 |
| response | psrr_g8_1k_db | 76.89 | 70.34 | 79.85 |
| response | psrr_g8_10k_db | 57.69 | 55.72 | 59.85 |
| response | psrr_1k_db | 64.41 | 62.91 | 55.36 |
| response | psrr_10k_db | 44.75 | 45.78 | 43.81 |
| response | psrr_band_min_db | 44.75 | 45.78 | 43.81 |
| step | settle_g1_rise_us | 1.3006 | 1.4839 | 1.1012 |
| step | overshoot_g1_rise_pct | 2.163 | 3.529 | 1.337 |
| step | settle_g1_fall_us | 1.2537 | 1.6227 | 2.6437 |
| step | overshoot_g1_fall_pct | 2.569 | 3.560 | 2.894 |
| step | settle_g8_rise_us | 4.1919 | 4.662 | 3.5712 |
| step | overshoot_g8_rise_pct | 0.000 | 0.000 | 0.000 |
| step | settle_g8_fall_us | 2.7766 | 3.4865 | 2.134 |
| step | overshoot_g8_fall_pct | 0.000 | 0.000 | 0.000 |
| step | settle_g1_max_us | 1.3006 | 1.6227 | 2.6437 |
| step | overshoot_g1_max_pct | 2.569 | 3.560 | 2.894 |
| step | settle_g8_max_us | 4.1919 | 4.662 | 3.5712 |
| step | overshoot_g8_max_pct | 0.000 | 0.000 | 0.000 |
| step | settle_max_us | 4.1919 | 4.662 | 3.5712 |
| step | overshoot_max_pct | 2.569 | 3.560 | 2.894 |
| step | slew_rise_v_us | 1.932 | 1.219 | 3.312 |
| step | slew_fall_v_us | 2.584 | 1.565 | 4.501 |
| step | slew_min_v_us | 1.932 | 1.219 | 3.312 |

### Failures

No run printed a failure.
