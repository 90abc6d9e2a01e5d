# subunity

subunity gives the amplifier its second gain range, -1/2, -1/4, -1/8 and -1/16 about VREF. In that range the amplifier is an inverting stage. INP drives INN through a tapped input resistor RIN, a feedback resistor RF returns OUT to INN, and the amplifier's non-inverting input, the internal net INA, is held at VREF. In the first range (gains 1 to 8) INA is joined to INP through a bypass, RIN and RF are cut off from INN, and fb_string sets the gain.

| Part | First range (BYP high) | Second range (RFEN and one RSEL high) |
|---|---|---|
| INA | joined to INP by the bypass | held at VREF by MVR |
| byp_mid, middle of the bypass | follows INP | held at VREF by MBM |
| RF to INN | MF open | MF closed |
| RIN to INN | every tap gate open | the selected tap gate closed |

## Ports

| Port | Direction | Function |
|---|---|---|
| INP | in | signal input pin, 0.1 V to VDD-0.1 V |
| VREF | in | reference at VDD/2 |
| INA | out | the amplifier's non-inverting input |
| INN | out | the amplifier's inverting input, shared with fb_string |
| OUT | in | amplifier output, top of RF |
| BYP | in | high in the first range |
| RFEN | in | high in the second range |
| RSEL3 | in | high selects -1/16 |
| RSEL2 | in | high selects -1/8 |
| RSEL1 | in | high selects -1/4 |
| RSEL0 | in | high selects -1/2 |
| VDD | supply | |
| VSS | supply | also the body of every nfet and resistor |

The control lines come from testctl's kit cells, powered from VDD. In the first range every RSEL line and RFEN are low.

## Design

### RIN and RF

RIN and RF are made of one unit, res_high_po_2p85 with L = 535 um, 61 kOhm at tt. RF is one unit. RIN is a string of sixteen from INP, and the net rinK sits K units below INP, so the taps rin2, rin4, rin8 and rin16 give -1/2, -1/4, -1/8 and -1/16. The resistor corners and temperature move every unit together, so the ratio holds. With RF at 50 kOhm the input resistance at -1/2 was 88 kOhm at ff_hot, where res_high_po is 11.6 % low. At L = 503 um (57.5 kOhm) it was 101 kOhm at ff_hot but 96.5 kOhm at ff_hot with -20 C, where the resistors are 16 % low. At L = 535 um it is 107 kOhm at ff_hot and 102.6 kOhm at ff_hot with -20 C. RF in parallel with RIN is then 41 to 58 kOhm at tt.

The kit gives a unit's body a mismatch sigma of 2.06 % over the square root of its area in square microns, 0.054 % for this unit. Mismatch of the resistors sets most of the 30-seed ratio error below.

### Gates at INN

MF closes RF onto INN, and MT2, MT4, MT8 and MT16 close the taps. Each is an nfet_01v8_lvt made of fingers of 2/0.5 um, 16 fingers in MF and 8, 4, 2 and 1 in the tap gates. Each gate is then the same share of its path, 0.8 % at ss_cold, and the share cancels in the ratio at every corner. All of them sit at INN, which the loop holds at VREF in the second range. At VREF an nfet carries nearly all of a transmission gate's current (a pfet of the same size adds 8 % at ss_cold), so the gates have no pfet. That matters at -1/16, where the taps above rin16 sit between INP and INN on the conducting string while their gates are open. A pfet there, gate at VDD, would leak from a tap near VDD straight into INN, against a signal current under 1 uA. At VREF and ss_cold the nfet conducts about as well at L = 0.5 um as at 0.15 um, and the longer gate matches better.

| Gate | Path | nfet_01v8_lvt W/L (nf) | At ss_cold |
|---|---|---|---|
| MF | RF | 32/0.5 (16) | 484 Ohm |
| MT2 | -1/2 | 16/0.5 (8) | |
| MT4 | -1/4 | 8/0.5 (4) | |
| MT8 | -1/8 | 4/0.5 (2) | |
| MT16 | -1/16 | 2/0.5 (1) | 7.9 kOhm |

In the first range the tap gates see only INP against INN, which the amplifier's offset sets. MF sees OUT against INN, since the open end of RF follows OUT, but an open nfet has its gate at least 0.1 V below its lower terminal and puts under 0.1 nA into INN at ff_hot. The drain of each gate is on INN.

### CF

CF, across RF from OUT to rf_foot, cancels the pole that RF in parallel with RIN makes with the input pairs' capacitance at INN. It is two 25 x 25 um cap_mim_m3_1 (MF = 2), 2.53 pF at tt, 2.84 pF at ss_cold and 2.23 pF at ff_hot, with the bottom plate on OUT. Because it spans RF alone, it leaves OUT with RF when MF opens.

The value comes from a loop-gain run outside the repository. The deck held amp (spice/amp.spice with the schematic core and leaves) with INA on subunity in the second range, fb_string with every gate open, 10 kOhm and 10 pF on OUT and INP at VREF through 1 kOhm. The loop was broken at OUT by a series AC source as in benches/stability.sp, and python3 -m amprail.loop read the phase margin. The 10 kOhm load returned to the ideal VDD/2 source there, not to VREF. With the load on VREF, the load current through the 100 Ohm VREF source moves INA in the second range, a second path around the amplifier that a series probe at OUT leaves inside its "amplifier", where it made the probe read a loop gain of -67. The sign-off bench, benches/subunity_stability.sp, therefore breaks the loop at the amplifier's output pin by double injection, with the load past the break so that both paths cross it, and its margins are in the README's table.

ff_hot at -1/16 is the worst case, and the table gives the phase margin against CF there.

| CF at tt | -1/2 | -1/16 |
|---|---|---|
| none | 40.7 deg | 28.1 deg |
| 0.81 pF | 55.1 deg | 45.1 deg |
| 1.27 pF | 61.4 deg | 52.2 deg |
| 1.82 pF | 67.2 deg | 58.8 deg |
| 2.53 pF, as built | 72.2 deg | 64.6 deg |

The 2.53 pF built leaves about 10 degrees over the 55-degree row for the extracted core and the top-level wiring. With it the margins are as follows.

| Corner | -1/2 | -1/4 | -1/8 | -1/16 | Unity-gain frequency |
|---|---|---|---|---|---|
| tt | 78.4 | 74.3 | 72.9 | 71.0 deg | 1.6 to 1.8 MHz |
| ss_cold | 82.9 | 78.9 | 77.7 | 75.9 deg | 1.4 to 1.5 MHz |
| ff_hot | 72.2 | 68.1 | 66.4 | 64.6 deg | 1.9 to 2.1 MHz |

The closed-loop -3 dB bandwidth from INP, with the load on VREF, was 754 kHz at -1/2 and 418 kHz at -1/16 at ss_cold, and higher at the other corners, with no peaking.

### INA selector

The bypass is a T-switch. MBN1 and MBP1 join INP to byp_mid, and MBN2 and MBP2 join byp_mid to INA. It carries only the pairs' gate current, but it is in the first range's signal path, so both gates in series stay under 1 kOhm at every INP level. The worst is 718 Ohm, at ss_cold with INP at 0.88 V. In the second range MBM holds byp_mid at VREF, so the open inner gate has VREF on both sides and nothing reaches INA. MBP1 then holds INP at VDD-0.1 V off with 0.1 V of gate drive. At L = 0.5 um it leaks 94 nA into byp_mid at ff_hot, and at 0.35 um it would leak 1.3 uA. The inner gate keeps short channels.

MBM only conducts at VREF, so it is a small nfet alone. It holds byp_mid 0.6 mV above VREF against MBP1's leakage at ff_hot, and in the first range it has INP - VREF across it but leaks under 0.01 nA.

The VREF gate MVR is also an nfet alone. In the first range INA follows INP, so a transmission gate from INA to VREF would have INP - VREF across it, and its pfet, with only 0.1 V of gate drive off at INP = VDD-0.1 V, would draw tens of nA from INP at ff_hot. The nfet's gate is at least 0.1 V below its lower terminal at every INP level, and the whole block draws 0.055 nA from INP at ff_hot. This needs no middle node or third switch, which a T-switch guard would. In the second range MVR is 386 Ohm at ss_cold.

| Device | Type | W/L (nf) | Job |
|---|---|---|---|
| MBN1, MBP1 | nfet_01v8_lvt, pfet_01v8_lvt | 40/0.15 (8), 120/0.5 (24) | bypass, INP side |
| MBN2, MBP2 | nfet_01v8_lvt, pfet_01v8_lvt | 32/0.15 (8), 64/0.35 (16) | bypass, INA side |
| MBM | nfet_01v8_lvt | 1/0.5 (1) | holds byp_mid at VREF |
| MVR | nfet_01v8_lvt | 32/0.25 (8) | holds INA at VREF |
| MIP, MIN | pfet_01v8_lvt, nfet_01v8_lvt | 2/1 (1), 1/0.5 (1) | inverter, BYP to byp_b |

Only the bypass pfets need a complement. One local inverter makes byp_b from BYP, with lvt devices and long channels as in testmux, and byp_b also closes MBM and MVR in the second range.

### Wire loads

Until the block is drawn, four cap_mim_m3_1 stand in for wiring. C_ina (4.5 x 4.5 um, 43 fF) and C_inn (3.2 x 3.2 um, 22 fF) are the lines to the input pairs, and C_inp and C_out (3.2 x 3.2 um each) the pin and output lines across the block.

## Bench

benches/subunity.sp drives the ports as the chip does. VREF comes from VDD/2 through 100 Ohm, INP from a swept source through 1 kOhm, and each control line from VDD or VSS through 1 kOhm. INN is held where the loop would hold it, at VDD/2 in the second range and at INP plus an offset in the first. OUT is driven to its ideal value in the second range and to either end of its range in the first.

In the second range a DC sweep takes INP from 0.1 V to VDD-0.1 V in 41 points, with VDD/2 in the middle, at each gain. The RF path current is the current into OUT, and the RIN path current is everything else that enters INN, so leakage from an open tap counts against RIN as the amplifier would see it. Each path's conductance is a chord from the middle point, so a constant leakage into INN counts as offset, not as gain. The ratio of the two conductances is compared with the ideal gain at each point. The input resistance at -1/2 is the smaller of the two chords of the INP current, from VDD/2 to either end. The VREF gate's resistance comes from a 1 Hz AC run with 1 A into INA at INP = 0.1 V, VDD/2 and VDD-0.1 V.

In the first range a 1 Hz AC run at each of the 41 INP points gives the bypass resistance as the real part of INA - INP. Four DC sweeps, with INN 5 mV above and below INP and OUT at 0.1 V and at VDD-0.1 V, give the largest INP current and the largest current into INN.

A step that fails prints a line starting with FAIL and leaves out the summary figures, so the rows fail.

| Figure | Meaning |
|---|---|
| ratio_err_pct | worst ratio error over the four gains and INP, row subunity_ratio_seeds |
| ratio_err_g2_pct to ratio_err_g16_pct | worst ratio error at each gain |
| ratio_dev_g2_pct to ratio_dev_g16_pct | signed ratio error at INP = VDD-0.1 V |
| rin_half_kohm | input resistance at -1/2 |
| rf_path_kohm | RF with MF |
| vref_gate_ohm | MVR, row subunity_vref_gate_resistance |
| bypass_ohm | worst bypass resistance, row subunity_bypass_resistance |
| bypass_worst_inp_v | INP at that worst point |
| inp_leak_na | largest INP current in the first range, row subunity_inp_leakage |
| inn_leak_na | largest current into INN in the first range |

The method was first run on a copy of the deck outside the repository with subunity made of ideal resistors and behavioural switches whose answers were set by hand. It read ratio errors of -0.9794, 0.0015, 0.0018 and -1.9398 % against -0.9794, 0.0015, 0.0017 and -1.9399 % worked by hand, 700 Ohm of bypass and 350 Ohm of VREF gate as planted, 8.0015 nA of INP current against 8.0 nA through a planted 100 MOhm, and 101.897 kOhm of input resistance against 101.897 kOhm. Tighter solver tolerances (reltol 1e-6) changed no ratio error in its fourth digit, so the deck runs at the default.

## Results

Made with `make netlists` and then `signoff sim signoff/amprailgain.toml subunity -j 4 --out /tmp/sub_all` (all three corners, each with the 30 seeds of the ratio row), at commit 10c6426 on 2026-12-26.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio_err_pct | 0.0051 | 0.032 | 0.0043 |
| ratio_err_pct, worst of 30 seeds | 0.182 | 0.219 | 0.178 |
| rin_half_kohm | 122.7 | 136.6 | 107.5 |
| rf_path_kohm | 61.34 | 68.28 | 54.22 |
| vref_gate_ohm | 158 | 386 | 115 |
| bypass_ohm | 239 | 718 | 164 |
| bypass_worst_inp_v | 1.100 | 0.881 | 1.391 |
| inp_leak_na | 0.017 | 0.015 | 0.055 |
| inn_leak_na | 0.0094 | 0.0076 | 0.079 |

The worst seed is the same draw at every corner. The sigma of ratio_err_pct over the seeds is 0.033 % at tt and ff_hot and 0.040 % at ss_cold.

Three crossings were run with `--at` at commit bc7ae12, with L = 503 um units. At ff_hot with VDD = 1.62 V the ratio error was 0.018 % and the VREF gate 220 Ohm. At ss_cold with the temperature at 85 C the bypass was 411 Ohm. Neither depends on the unit's length. At ff_hot with the temperature at -20 C the resistors are at their lowest, and the input resistance at -1/2 is 102.6 kOhm with the L = 535 um units (`--corner ff_hot --at temp=-20 --samples 0`, commit 10c6426; 96.5 kOhm with the earlier units).

In the scratch loop-gain deck, subunity in the first range lowered the phase margin by at most 0.5 degrees. At gain 1 it went from 81.2 to 80.7 degrees at ss_cold and from 72.7 to 72.5 at ff_hot, and at gain 2 from 66.9 to 66.5 at ff_hot. That run had the L = 503 um units.

## Open points

- The whole-circuit figures of the second range (gain error, THD, settling after a range change, phase margin and bandwidth on the extracted core) come from the sign-off rows subunity_gain, subunity_thd, range_change, subunity_margin and subunity_bandwidth, whose figures are in the README's table. Before the units grew to L = 535 um, subunity_stability at ff_hot read 61.6 degrees, and 62.8 degrees after, with 710 kHz of bandwidth (`signoff sim signoff/amprailgain.toml subunity_stability --corner ff_hot` on the schematics of commit 10c6426).
- The CF table above comes from the scratch deck with the L = 503 um units and was not run again.
- The bypass noise was not simulated. At 718 Ohm it is 3.4 nV/rtHz at most, against 22.9 nV/rtHz of the amplifier at gain 8.
- Charge injection of the gates was not simulated on its own. The range_change row covers the transition between ranges on the whole circuit.
- The bench runs the block alone. The leakage of fb_string's open gates into INN in the second range belongs to that block and the whole circuit.
