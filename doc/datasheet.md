# amprailgain datasheet

amprailgain is a programmable-gain amplifier for SKY130 that drives the SAR ADC of a biosignal front end. It gives non-inverting gains of 1, 2, 4 and 8 V/V about a reference at VDD/2, and a second, inverting range of -1/2, -1/4, -1/8 and -1/16 for large electrode artefacts, runs from one supply of 1.62 to 1.98 V between -20 and 85 C, and takes an input whose common mode can sit anywhere from 0.1 V to VDD-0.1 V. A complementary input pair with a constant-gm loop keeps the total input gm, and with it the bandwidth and the phase margin, flat over that whole range. The amplifier is delivered as transistor-level IP: xschem leaves, SPICE levels above them, the drawn input core, a small block of kit logic, and a Verilog-A model for system simulation.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP | input | signal, 0.1 V to VDD-0.1 V |
| VREF | input | reference at VDD/2, the bottom of the gain string |
| OUT | output | drives 10 kOhm to VREF and 10 pF |
| G2 | input | range: 0 for gains 1 to 8, 1 for gains -1/2 to -1/16 |
| G1, G0 | input | gain code: 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8; with G2 high 00 -1/2, 01 -1/4, 10 -1/8, 11 -1/16 |
| CSN, SCK, SDI | input | serial test port |
| RSTN | input | reset of the test logic, active low |
| ATEST | inout | analog test pin, open in normal operation |

The gain is set by a string of eight equal res_high_po units from OUT to VREF, about 40 kOhm in all, so VREF must be driven. The gain holds between the pins, from INP - VREF to OUT - VREF. VREF carries the string's current, (OUT - VREF)/40 kOhm, and the current of any load returned to it, so a resistance in series with VREF lowers the gain seen against the source behind it. Every figure below is for VREF from VDD/2 through 100 Ohm and INP from a 1 kOhm source. The digital inputs are kit CMOS inputs on VDD.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Input common mode at gain 1 | 0.1 | | VDD-0.1 | V |
| OUT, gains 1 to 8, gain error within 1 % | 0.1 | | VDD-0.1 | V |
| Load on OUT | | 10 kOhm to VREF and 10 pF | | |
| VREF | | VDD/2 | | V |
| Load on ATEST in test mode | | | 100 | pF |
| SCK frequency | | | 20 | MHz |

At gain 8 the input stays within 0.1 V of VREF for OUT to stay in range, so the common-mode range matters at gain 1 above all.

## Gain range below unity

With G2 high the amplifier inverts: OUT - VREF = -(INP - VREF)/2, /4, /8 or /16, so the back end must negate its code in this range. The amplifier's non-inverting input is then held at VREF, RF (about 61 kOhm at tt) returns OUT to INN, and INP drives INN through 2, 4, 8 or 16 times RF. The input pairs stay at VREF whatever INP does, so INP may swing over the whole supply range, no transition between the pairs reaches the signal, and a 1.3 Vpp artefact is as clean as a small one. Every tap of the gain string is open. The input resistance is that of RIN, 100 kOhm or more at -1/2 and twice as much at each lower gain (table below), so a high-impedance source adds to the gain error in this range. The subunity bench reads 122.7, 136.6 and 107.5 kOhm at -1/2 at tt, ss_cold and ff_hot, and 102.6 kOhm at ff_hot with -20 C, where the resistors are lowest (doc/subunity.md); the whole-circuit bench prints it as input_resistance_kohm.

| G2 G1 G0 | Gain | Input resistance |
|---|---|---|
| 100 | -1/2 | 2 RF, 100 kOhm or more |
| 101 | -1/4 | 4 RF |
| 110 | -1/8 | 8 RF |
| 111 | -1/16 | 16 RF |

In the first range INA is joined to INP by a bypass of 1 kOhm or less, whose middle node is held at VREF in the second range so that its leakage does not reach INA. INP draws the rows' inp_current figure in the first range.

## Performance

Every row of the specification, and the project's own rows, are judged by the sign-off command at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Each figure is the worst over every condition that its row allows (common mode, output level and, for the mismatch rows, 30 fixed seeds). The input core is simulated as extracted from its layout and the other blocks from their schematics, except where the Source column says otherwise.

<!-- corners begin -->
Written by scripts/datasheet_corners.py from `signoff run signoff/amprailgain.toml` (SIGNOFF PASS), run on 2026-12-26 22:38 UTC at commit e9229bb (clean).

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| total input gm from its mid-supply value, common mode 0.1 V to VDD-0.1 V, extracted core | at most 10 | % | 1.019 | 3.093 | 2.434 | extracted core |
| THD at gain 1, 1.3 Vpp 10 kHz sine into 10 kOhm and 10 pF | at most -60 | dB | -75.22 | -72.17 | -79.94 | extracted core |
| unity-gain phase margin at every common mode, 10 kOhm and 10 pF | at least 55 | deg | 76.06 | 80.99 | 72.33 | extracted core |
| open-loop DC gain into 10 kOhm | at least 70 | dB | 87.88 | 89.34 | 84.88 | extracted core |
| input-referred noise at gain 8, 10 kHz, mid-supply common mode, from .noise | at most 40 | nV/rtHz | 22.88 | 22.26 | 23.75 | extracted core |
| input offset sigma, untrimmed, from mismatch, at CM 0.1 V (cmpoint -1), VDD/2 (0) and VDD-0.1 V (1) | at most 5 | mV | 1.114 | not run | not run | extracted core |
| supply current at typical | at most 360 | uA | 354.8 | not run | not run | extracted core |
| total input gm within 5 % (stretch) | at most 5 | % | 1.019 | 3.093 | 2.434 | extracted core |
| THD at gain 1 below -70 dB at typical (stretch) | at most -70 | dB | -75.22 | not run | not run | extracted core |
| closed-loop gain error at gains 1, 2, 4 and 8, whole circuit from power-up, typical | at most 1 | % | 0.03447 | not run | not run | extracted core |
| closed-loop gain error at gains 1, 2, 4 and 8, whole circuit from power-up | at most 1 | % | 0.03447 | 0.01204 | 0.1855 | extracted core |
| closed-loop phase margin at gains 2, 4 and 8, mid-supply common mode, 10 kOhm and 10 pF | at least 45 | deg | 72.26 | 76.71 | 66.47 | extracted core |
| phase margin of the constant-gm loop at every common mode | at least 45 | deg | 59.99 | 63 | 56.68 | extracted core |
| unity-gain frequency of the constant-gm loop at every common mode | at least 100 | kHz | 135.7 | 136.2 | 142.6 | extracted core |
| bias, loop and output settled after slow and fast supply ramps | at most 50 | us | 13.06 | 14.04 | 8.621 | extracted core |
| model against transistors, closed-loop -3 dB bandwidth at gain 8 | at most 15 | % | 2.397 | 1.966 | 5.925 | model against extracted core |
| self-checking bench failures | at most 0 |  | 0 | not run | not run | RTL and gates in Icarus |
| outputs unknown after reset in Icarus | at most 0 |  | 0 | not run | not run | RTL and gates in Icarus |
| routing and DRC violations of the stock OpenROAD flow | at most 0 |  | 0 | not run | not run | OpenROAD flow |
| worst setup slack at slow and fast with 5 % derate | at least 0 | ns | 13.47 | not run | not run | OpenROAD flow |
| worst hold slack at slow and fast with 5 % derate | at least 0 | ns | 0.2946 | not run | not run | OpenROAD flow |
| worst gain-gate resistance over OUT from 0.1 V to VDD-0.1 V | at most 1000 | Ohm | 325.9 | 856 | 230.5 | extracted core |
| worst test-mux gate resistance over 0.1 V to VDD-0.1 V | at most 1000 | Ohm | 403.4 | 785.5 | 298.3 | extracted core |
| largest current into or out of VSTEER or VTAIL with the test mux off, ATEST held at VSS or VDD through 100 Ohm, both nodes from 0.1 V to VDD-0.1 V | at most 10 | nA | 0.04321 | 0.001899 | 3.972 | extracted core |
| current into the idle route's node while the other route drives ATEST, both nodes from 0.1 V to VDD-0.1 V | at most 10 | nA | 0.04321 | 0.001899 | 3.972 | extracted core |
| output quiescent current from its value at VREF, common mode 0.1 V to VDD-0.1 V, no load current | at most 25 | % | 3.392 | 2.697 | 3.596 | extracted core |
| smallest VDS - VDSAT of a core device over common mode and output level 0.1 V to VDD-0.1 V, tails of a pair that has turned off aside, on the schematic | at least 50 | mV | 66.25 | 58.94 | 50.63 | schematic |
| smallest VDS - VDSAT of an output-stage or bias device over common mode and output level 0.1 V to VDD-0.1 V, devices that are off and the output device in triode at its own end of the range aside, on the schematic | at least 50 | mV | 318 | 56.53 | 133.3 | schematic |
| imbalance of the constant-gm comparison over common mode, in percent of the references' output | at most 1 | % | 0.575 | 0.4392 | 0.8415 | schematic |
| start-up current into the bias once running, in percent of the reference current | at most 0.1 | % | 2.802e-13 | 2.015e-17 | 6.202e-10 | extracted core |
| shift of OUT at gain 8 after a wrong key and a 19-bit frame with the key, whole circuit; gain 1 would move it 350 mV | at most 2 | mV | 0.004 | 0.024 | 0 | extracted core |
| OUT from INP in test mode over common mode 0.1 V to VDD-0.1 V on both routes, with G1 G0 asking for gain 8: 1 % of the 0.8 V from VREF to either end | at most 8 | mV | 1.021 | 0.7704 | 1.164 | extracted core |
| ATEST from VSTEER or VTAIL over the common-mode sweep of each route, 100 pF on ATEST | at most 5 | mV | 0.2876 | 0.3477 | 0.2657 | extracted core |
| smaller of the VSTEER and VTAIL swings seen on ATEST over the common-mode sweep, showing the steering transition | at least 100 | mV | 135.6 | 109.7 | 167.3 | extracted core |
| OUT at gain 8 after test mode is left by route 00, from its value before the frames | at most 2 | mV | 0.005 | 0.027 | 0.001 | extracted core |
| total input gm from its mid-supply value over 30 fixed mismatch seeds, every seed, common-mode levels at most 100 mV apart | at most 9.5 | % | 3.731 | 6.74 | 5.201 | extracted core |
| THD at gain 1, 1.3 Vpp 10 kHz, over 30 fixed mismatch seeds, every seed | at most -60 | dB | -60.9 | -60.51 | -71.04 | extracted core |
| worst tap-ratio error of the gain string over 30 fixed mismatch seeds, the share of the function row's 1 % left by the loop | at most 0.65 | % | 0.5094 | 0.5115 | 0.5069 | extracted core |
| closed-loop -3 dB bandwidth at gain 8 from the model, worst of OUT at VREF and at the 1.3 Vpp full-scale peaks; at least 224 kHz keeps the gain droop at 10 kHz, the top of the signal band, within 0.1 %, a tenth of the function row's gain error | at least 224 | kHz | 420.2 | 289.3 | 602.8 | model against extracted core |
| worst error of the RF path to RIN path ratio at -1/2 to -1/16 over 30 fixed mismatch seeds, gates in, INN at VREF, INP from 0.1 V to VDD-0.1 V, half of the second range's 1 % gain error | at most 0.5 | % | 0.1817 | 0.2194 | 0.1783 | extracted core |
| worst resistance of the T-switch bypass from INP to INA in the first range, INP from 0.1 V to VDD-0.1 V | at most 1000 | Ohm | 238.5 | 718.4 | 163.5 | extracted core |
| worst resistance of the gate from INA to VREF in the second range, INA at VREF, INP at 0.1 V, VREF and VDD-0.1 V | at most 1000 | Ohm | 158.3 | 386.2 | 115.1 | extracted core |
| largest INP current of subunity in the first range, INP from 0.1 V to VDD-0.1 V, INN 5 mV either side of INP, OUT at 0.1 V and at VDD-0.1 V | at most 10 | nA | 0.01668 | 0.0148 | 0.05546 | extracted core |
| worst gain error at -1/2, -1/4, -1/8 and -1/16, whole circuit from power-up, INP over 0.1 V to VDD-0.1 V, typical | at most 1 | % | 0.009468 | not run | not run | extracted core |
| worst gain error at -1/2, -1/4, -1/8 and -1/16, whole circuit from power-up, INP over 0.1 V to VDD-0.1 V | at most 1 | % | 0.009468 | 0.04981 | 0.005782 | extracted core |
| INP current in the first range at gain 1, INP from 0.1 V to VDD-0.1 V, whole circuit from power-up | at most 10 | nA | 0.2905 | 0.6664 | 0.4318 | extracted core |
| THD at -1/2, 1.3 Vpp 10 kHz sine at INP, 10 kOhm and 10 pF | at most -60 | dB | -86.53 | -77.82 | -90.09 | extracted core |
| phase margin at -1/2, -1/4, -1/8 and -1/16, probe between the amplifier with its load and the node that feeds RF and the string | at least 55 | deg | 69.31 | 74.08 | 62.94 | extracted core |
| lowest closed-loop -3 dB bandwidth from the INP pin over -1/2 to -1/16; 224 kHz keeps the gain droop at 10 kHz within 0.1 % | at least 224 | kHz | 501.8 | 375.7 | 710.3 | extracted core |
| time for OUT to come within 1 % of its settled amplitude of itself one period later, after gain 8 to -1/16 at a peak and -1/16 to gain 1 at a trough of a 10 kHz, 80 mV sine at INP | at most 10 | us | 1.9 | 2.63 | 1.52 | extracted core |
<!-- corners end -->

The open-loop DC gain holds at every common mode and every output level from 0.1 V to VDD - 0.1 V.

The supply current row is the worst over common mode 0.1 V to VDD - 0.1 V in steps of at most 50 mV, at gain 1, with 10 pF alone or 10 kOhm and 10 pF on OUT, less the current that OUT delivers into the load. In the sign-off run above the worst is with 10 pF alone at a common mode of 0.2 V; with 10 kOhm and 10 pF it is 339.5 uA.

## Further figures

These figures are not rows of the specification. They come from `make characterize` (datasheet/characterize.toml, benches in benches/datasheet/), run on 2026-12-27 at commit 8dfd9ab, which wrote datasheet/results.md with the value at each corner. The core is extracted and the other blocks are schematics, as in the sign-off. The table gives the worst over the three corners. Start-up time is the startup row in the table above.

| Parameter | Worst | Unit | Corner | Conditions |
|---|---|---|---|---|
| CMRR | 68.0 | dB | ff_hot | gain 1, offset spread over 0.1 V to VDD-0.1 V |
| CMRR between neighbouring levels | 52.9 | dB | ff_hot | near 0.35 V, where the N pair turns off |
| PSRR at 1 kHz | 55.4 | dB | ff_hot | from VDD, input-referred, gain 1 with the common mode at VDD-0.1 V (69.6 dB or more at mid-supply) |
| PSRR at 10 kHz | 43.8 | dB | ff_hot | same case (54.8 dB or more at mid-supply) |
| Slew rate, rising / falling | 1.22 / 1.57 | V/us | ss_cold | gain 1, 0.1 V to VDD-0.1 V step |
| Settling to 0.1 %, gain 1 | 2.64 | us | ff_hot | full-scale step |
| Overshoot, gain 1 | 3.56 | % | ss_cold | full-scale step; none at gain 8 |
| Settling to 0.1 %, gain 8 | 4.66 | us | ss_cold | full-scale step |
| Overload recovery to 1 % | 3.01 | us | ss_cold | OUT driven into either rail for 10 us, gains 1 and 8 |
| Overshoot after overload, gain 1 | 28.9 | % | tt | INP driven to VSS and back to VREF - 0.4 V |
| Input range at gain 1 | 0.057 to VDD-0.088 | V | ff_hot / tt | local gain within 1 % into 10 kOhm |
| Output swing at gain 8 | 0.108 to VDD-0.249 | V | ff_hot | local gain within 1 % into 10 kOhm, on a ramp |
| Closed-loop -3 dB bandwidth, gain 1 / 8 | 2505 / 329 | kHz | ss_cold | mid-supply, no peaking above 0.04 dB at any gain |
| Noise, 10 Hz to 10 kHz, gain 8 | 3.59 | uV rms | ff_hot | input-referred |
| Test-pin settling after a route is selected | 84.9 | us | ss_cold | VTAIL route selected with ATEST at VSS and INP at 0.1 V, to within 5 mV, 100 pF on ATEST |

The output swing is read from a ramp of about 14 mV/us at OUT, by the slope over each 25 mV of OUT, which is stricter than the function row's gain error between levels held for 8 us. With OUT held at each level the gain holds nearer the rail: in a DC sweep of a scratch copy of the range deck at tt (from this run, not kept), the slope at gain 8 stays within 0.03 % of 8 from OUT = 1.56 V up to VDD - 0.1 V and within 0.1 % up to VDD - 0.04 V. On the ramp the output falls further behind as it nears the top rail. This is consistent with the open-loop gain at signal frequencies falling there: in an AC sweep of a scratch copy of the openloop deck at tt (from the sign-off run at 448b754, not kept), with the common mode at VREF, it is 70 dB at 1 kHz with OUT at VREF and 63 dB with OUT at VDD - 0.1 V, against 90 dB at 0.1 Hz. The same ramp ten times slower read a slope 2.9 % below 8 over the 25 mV above VDD - 0.09 V.

## Curves

The curves are drawn by scripts/datasheet_plots.py from the `make characterize` run at b3b7aec (2026-12-26 16:38 UTC), whose figures datasheet/results.md shows to be the same, line for line, as those of the run named above for every bench that the two share, the THD sweep from the model as its caption says, and the test-pin curve by scripts/test_pin_plot.py from the sign-off run at e9229bb (2026-12-26 22:38 UTC), the same run as the table of every row. Each footer gives the command and the time of its run.

![total input gm against common mode at the three corners](datasheet_gm.png)

![closed-loop response at each gain](datasheet_closedloop.png)

![THD against frequency at each gain, from the model, which reads 7 to 16 dB below the transistors at the CI point (doc/model.md)](thd_sweep.png)

![input-referred noise density at gain 8](datasheet_noise.png)

![PSRR against frequency](datasheet_psrr.png)

![full-scale step at gains 1 and 8](datasheet_step.png)

![ATEST in test mode over a common-mode sweep, both routes](datasheet_test_pin.png)

## Serial port and test mode

The test logic (testctl) decodes G2 G1 G0 into one gate of the gain string, or into RF and one tap of RIN in the second range. For production test it also takes 18-bit frames on a three-wire port: CSN low selects, SDI is taken on each SCK rising edge, MSB first. The first 16 bits are the key 0xA35C and the last two the route. A frame is committed when CSN rises, and only if exactly 18 bits arrived with the right key and a route other than 11. A short, long or wrong frame changes nothing.

| Route | Effect | Gain | ATEST |
|---|---|---|---|
| 00 | leaves test mode | from G2 G1 G0 | open |
| 01 | test mode, VSTEER on ATEST | 1 | VSTEER |
| 10 | test mode, VTAIL on ATEST | 1 | VTAIL |
| 11 | reserved, ignored | unchanged | unchanged |

For example, routing VSTEER sends 1010 0011 0101 1100 01. In test mode the amplifier is a follower in the first range whatever G2, G1 and G0 say, so a tester can sweep INP over the common-mode range and watch ATEST. VSTEER is the control voltage of the steering pair, which divides the added tail current between the N and P pairs, and VTAIL is the diode voltage of the N tail monitor, which follows the N tail current. In the test-pin curve above, VSTEER moves most below about 0.5 V and above about VDD-0.5 V, where one pair starves and the loop moves the added current to the other. VTAIL sits 81 to 121 mV below its mid-range level at INP = 0.1 V, where the N pair starves, and 29 to 47 mV above it at VDD-0.1 V, where the N pair takes the added current, the smaller figure at ss_cold and the larger at ff_hot. After a route is selected, ATEST takes up to 84.9 us to settle with 100 pF on it, to within 5 mV of its held value, so a tester waits that long before reading it. The slowest case is the VTAIL route selected with ATEST at VSS and INP at 0.1 V: ATEST starts below VTAIL, so the diode of the N tail monitor is off and only the monitor's mirrored current charges the pin, and that current is least where the N pair starves. The table below gives each case. The curve sweeps INP over the range in 240 us, 6.7 mV/us at 1.8 V, after a hold of 80 us at the sweep's start. VTAIL is slow with 100 pF on it, so a faster sweep reads its swing short: in scratch runs of the test_mode bench at tt before its times were chosen (not kept), 27 mV/us read 108 mV and 3.3 mV/us 137 mV, against 136 mV here. The test_mode rows check both routes on the transistors with 100 pF on ATEST, and that a wrong key and a 19-bit frame leave OUT and the gain alone.

Time from CSN rising at the end of the frame until ATEST stays within 5 mV of its held value, with 100 pF on ATEST. The test_settle rows come from the `make characterize` run named under Further figures (2026-12-27 04:45 UTC, commit 8dfd9ab), which selects each route once with ATEST at VSS, as after power-up; the test_mode rows from the sign-off run at e9229bb, which draws the curve.

| Route | ATEST when selected | INP | tt | ss_cold | ff_hot | Unit | Bench |
|---|---|---|---|---|---|---|---|
| VSTEER | VSS | 0.1 V | 26.9 | 28.4 | 24.9 | us | test_settle |
| VSTEER | VSS | VDD-0.1 V | 26.9 | 28.9 | 23.8 | us | test_settle |
| VTAIL | VSS | 0.1 V | 74.4 | 84.9 | 66.4 | us | test_settle |
| VTAIL | VSS | VDD-0.1 V | 46.6 | 50.4 | 43.9 | us | test_settle |
| VSTEER | VSS | VREF + 50 mV, ramped to 0.1 V by 4.2 us after CSN rising | 26.3 | 28.0 | 24.1 | us | test_mode |
| VTAIL | VSTEER's level, above VTAIL | VDD-0.1 V | 28.8 | 27.1 | 30.2 | us | test_mode |

| Parameter | Min | Max | Unit |
|---|---|---|---|
| SCK period | 50 | | ns |
| SCK high, SCK low | 25 | | ns |
| SDI change after SCK falls | 0 | 10 | ns |
| CSN falling to the first SCK rising edge | 25 | | ns |
| last SCK rising edge to CSN rising | 25 | | ns |
| CSN high between frames | 50 | | ns |

doc/testctl.md describes the logic and its timing constraints.

## Power-up

The kit's flip-flops have no power-on state, so the test logic could wake in test mode. RSTN must be held low while VDD ramps, and released only with CSN high and SCK low. RSTN low clears the test mode, and the gain decode works while it is low. The bias, the constant-gm loop and OUT settle within the startup row's figure after a slow or a fast supply ramp.

## Integration

| File | Use |
|---|---|
| spice/amprailgain.spice | SPICE top, which includes the levels and leaves below it |
| xschem/amprailgain.sym | symbol of the top cell, whose netlist is the SPICE top |
| model/amprailgain.va | Verilog-A model, compiled with OpenVAF (doc/model.md) |
| rtl/testctl.sv | test logic, synthesised onto sky130_fd_sc_hd |
| layout/core.tcl | Magic script that draws the input core |

The symbol's netlist is a `.include` of spice/amprailgain.spice, so the folder of the IP must be on the simulator's include path, with the leaves netlisted by `make netlists`.

## What is not verified

- Only the input core is drawn. The output stage, bias, gain string, second-range network, test mux and test logic are simulated from their schematics, with estimated wire loads, and the logic is placed and routed by the stock flow but not merged with the analog layout. LVS of the logic is not taken from the flow, whose own LVS step fails as installed.
- The function row's bench sets each output level against the reference source behind the 100 Ohm, not against the VREF pin, so at gains 2 to 8 the current of the string and the load through that resistance keeps OUT short of the ends of the range. At gain 8 at tt it reaches 0.163 V and 1.635 V (a scratch copy of the deck that prints OUT at each level, from the sign-off run at 448b754), so the row does not judge the gain error at gains 2 to 8 within about 65 mV of either end. The DC sweep under Further figures holds the gain at 8 within 0.03 % up to VDD - 0.1 V at tt; the other corners and the bottom end were not swept.
- Mismatch is sampled with 30 fixed seeds, at the three corners for the rows that name them and at tt for the others, so the tails of the distributions are estimates.
- Temperature and supply are judged at the three corners and, outside CI, at the crossings in crossings/results.md. Intermediate points are not simulated.
- ngspice has no periodic noise analysis, so the noise figures come from .noise at the operating point. Noise in test mode and the effect of SCK activity on OUT are not measured.
- There is no shutdown pin. The shutdown mode of the architecture (PD) is not built in this release, so the amplifier draws its full supply current whenever VDD is up.
- ESD, pads, package and substrate coupling from other blocks are outside this IP.
- The model covers the amplifier in normal operation at one corner per fit. It does not model the test logic, mismatch other than an offset, or temperature apart from its fitted corner.
