# fb_string

The feedback string sets the closed-loop gain. A resistor string runs from OUT to VREF, and one of four transmission gates connects a tap to INN.

## Ports

| Port | Direction | Function |
|---|---|---|
| OUT | in | amplifier output, top of the string |
| VREF | in | reference at VDD/2, bottom of the string |
| INN | out | inverting input of the amplifier |
| GSEL3 | in | high selects gain 8 |
| GSEL2 | in | high selects gain 4 |
| GSEL1 | in | high selects gain 2 |
| GSEL0 | in | high selects gain 1 |
| VDD | supply | |
| VSS | supply | also the body of every nfet and resistor |

Exactly one GSEL line is high. The lines come from the gain decoder in kit cells, powered from VDD.

## Design

The string is eight equal res_high_po_2p85 units with L = 42.65 um, 5.0 kOhm each and 40 kOhm in all at tt. The net tapK sits K units above VREF, so tap4, tap2 and tap1 give 1/2, 1/4 and 1/8 of (OUT - VREF). We first drew the units at 1.41 um. In a 30-seed mismatch run at tt, made outside the bench with the kit's mismatch switch on, the gain-8 tap ratio had a sigma of 0.44 % with 1.41 um units and 0.20 % with 2.85 um units, so we took the wider device.

| Gain | Select | Tap | Units above VREF | (INN - VREF)/(OUT - VREF) |
|---|---|---|---|---|
| 1 | GSEL0 | OUT | 8 | 1 |
| 2 | GSEL1 | tap4 | 4 | 1/2 |
| 4 | GSEL2 | tap2 | 2 | 1/4 |
| 8 | GSEL3 | tap1 | 1 | 1/8 |

Every gate is an nfet_01v8_lvt and a pfet_01v8_lvt in parallel. The worst point for each gate is near mid-rail at ss_cold, where the nfet's threshold is raised by its body and the pfet carries most of the current. The gain-1 gate needs a longer pfet. When another gain is selected and OUT sits at VDD-0.1, that pfet has only 0.1 V of gate drive keeping it off. At L = 0.35 um its leakage at ff_hot moved the gain-8 ratio by 1.1 %, and at L = 0.5 um it moves it by 0.13 %. The wider nfet in that gate makes up for the weaker pfet. The other three taps stay at least 0.45 V from either rail, so they keep the shorter pfet. Each gate has its drain, never the larger diffusion, on INN.

| Gate | nfet_01v8_lvt W/L (nf) | pfet_01v8_lvt W/L (nf) | Worst resistance at ss_cold |
|---|---|---|---|
| gain 1 | 24/0.15 (6) | 50/0.5 (10) | 856 Ohm |
| gain 2, 4, 8 | 16/0.15 (4) | 25/0.35 (5) | 839 Ohm |

Each gate has its own inverter to make the pfet's gate signal. The inverters use standard nfet_01v8 (0.5/0.15) and pfet_01v8 (1/0.15). With lvt inverters the off pfet of the selected inverter drew 417 nA from VDD at ff_hot. The plain pfet still has about 0.5 V of overdrive at ss_cold, which is enough for a static select.

Until the block is drawn, two cap_mim_m3_1 devices stand in for wire load. C_inn (3.2 x 3.2 um, about 23 fF) is the INN line to the input pairs. C_out (2.2 x 2.2 um, about 11 fF) is the OUT line across the block to the string top and the gain-1 gate. Both go when the extracted layout takes over.

## Bench

benches/fb_string.sp drives OUT from 0.1 V to VDD-0.1 V and feeds VREF from VDD/2 through 100 Ohm. Each GSEL line is driven through 100 Ohm, one at a time. With INN unloaded, a DC sweep gives the tap ratios at both ends of the OUT range, the string resistance and the supply current. The gate resistance comes from a 1 Hz AC run at each of 101 OUT points, as the real part of (INN - tap) for 1 A injected into INN. A DC test current read 2 % low at ss_cold, because a drop of a few millivolts is inside the solver tolerance. A 100 kHz AC run at OUT = VREF gives the capacitance seen at INN with the gate on. Any step that fails makes the deck print an error and exit with status 1 before the summary figures.

| Figure | Meaning |
|---|---|
| ron_max_ohm | worst gate resistance over OUT and all four gates |
| ron_worst_out_v | OUT where that worst case occurs |
| ron_g1_ohm to ron_g8_ohm | worst resistance of each gate |
| ratio_err_pct | worst tap ratio error of the gain-2, 4 and 8 taps, at both ends of OUT |
| ratio_dev_g2_pct to ratio_dev_g8_pct | signed tap ratio error at OUT = VDD-0.1 |
| rstring_kohm | total string resistance |
| cinn_ff | largest capacitance seen at INN with one gate on |
| idd_na | largest VDD current |

## Results

Made with `make build/spice/fb_string.spice` and then `signoff sim signoff/amprailgain.toml fb_string --corner tt,ss_cold,ff_hot` from the project root.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ron_max_ohm | 326 | 856 | 230 |
| ron_worst_out_v | 1.348 | 0.881 | 1.791 |
| ratio_err_pct | 0.0002 | 0.0016 | 0.131 |
| rstring_kohm | 40.01 | 44.42 | 35.05 |
| cinn_ff | 245 | 212 | 234 |
| idd_na | 0.34 | 0.018 | 52 |

The worst gate resistance at ss_cold is 856 Ohm, inside the 1 kOhm limit. We also ran two crossings with `--at`. At ff_hot with VDD = 1.62 V the ratio error rises to 0.148 %. At ss_cold with the temperature at 85 C the worst gate is 544 Ohm.

## Open points

- The ff_hot ratio error comes from the gain-1 pfet's leakage and scales with its width over length. A longer pfet would cut it further but costs resistance at ss_cold.
- The bench runs one sample. The mismatch figures above come from a separate run, and a sampled row on ratio_dev_g8_pct would keep them in view.
