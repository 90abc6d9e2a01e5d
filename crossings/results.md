# Crossings of the specification's ranges

The shortest bench of each block was run at the crossings of process, supply, temperature and passives that the corners of the sign-off leave out. Every row of those benches is held at each crossing. Rows missed here are on the pending list with their reasons.

The first run of the crossings read 150 us of start-up time at ss_cold_passives_low. The amplifier had settled in 20 us, and the start-up bench took its final values from the last time point, which carried a 2 % step in the supply current. The bench now takes them as averages over the last 5 us, and no block needed a change.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_cold_high_supply | ff | 1.98 V | -20 C | low |
| ss_cold_passives_low | ss | 1.62 V | -20 C | low |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |

Written by scripts/crossings_table.py from the spec table of `signoff sim crossings/crossings.toml gm openloop startup function fb_string testmux subunity --out build/crossings`, run on 2026-12-26 14:27 UTC at commit c14328a (clean).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| total input gm from its mid-supply value, common mode 0.1 V to VDD-0.1 V, schematic core | at most 10 | 4.1044 | % | ff_cold_high_supply | 1.8739 | 4.1044 | met on the schematic |
| open-loop DC gain into 10 kOhm | at least 70 | 84.024 | dB | ff_hot_low_supply | 84.024 | 89.714 | met on the schematic |
| total input gm within 5 % | at most 5 | 4.1044 | % | ff_cold_high_supply | 1.8739 | 4.1044 | met on the schematic (stretch) |
| closed-loop gain error at gains 1, 2, 4 and 8, whole circuit from power-up | at most 1 | 0.25459 | % | ff_hot_passives_high | 0.0058482 | 0.25459 | met on the schematic |
| bias, loop and output settled after slow and fast supply ramps | at most 50 | 16.158 | us | ss_hot | 5.7213 | 16.158 | met on the schematic |
| start-up current into the bias once running, in percent of the reference current | at most 0.1 | 1.964e-09 | % | ff_hot_passives_high | 6.3757e-18 | 1.964e-09 | met on the schematic |
| output quiescent current from its value at VREF over common mode, no load current | at most 25 | 4.3795 | % | ff_hot_passives_high | 1.7757 | 4.3795 | met on the schematic |
| worst gain-gate resistance over OUT from 0.1 V to VDD-0.1 V | at most 1000 | 856 | Ohm | ss_cold_passives_low | 209.51 | 856 | met on the schematic |
| largest current into or out of VSTEER or VTAIL with the test mux off | at most 10 | 3.9724 | nA | ff_hot_passives_high | 0.0018992 | 3.9724 | met on the schematic |
| error of the RF path to RIN path ratio at -1/2 to -1/16, gates in, INN at VREF | at most 0.5 | 0.051336 | % | ss_cold_passives_low | 0.0028667 | 0.051336 | met on the schematic |
| resistance of the bypass from INP to INA over INP 0.1 V to VDD-0.1 V | at most 1000 | 718.43 | Ohm | ss_cold_passives_low | 147.65 | 718.43 | met on the schematic |
| resistance of the gate from INA to VREF | at most 1000 | 386.21 | Ohm | ss_cold_passives_low | 85.657 | 386.21 | met on the schematic |
| INP current of subunity in the first range over INP 0.1 V to VDD-0.1 V | at most 10 | 0.055462 | nA | ff_hot_passives_high | 0.0148 | 0.055462 | met on the schematic |
