# amprailgain

amprailgain is a rail-to-rail programmable-gain amplifier for SKY130 that drives the SAR ADC of a wearable biosignal chip. It gives gains of 1, 2, 4 and 8 V/V from one supply of 1.62 to 1.98 V between -20 and 85 C, and it takes an input whose common mode can sit anywhere from 0.1 V to VDD-0.1 V. A second, inverting range of -1/2, -1/4, -1/8 and -1/16 scales large electrode artefacts down to the ADC's range.

A complementary NMOS and PMOS input pair is folded into a cascoded summing circuit, whose output-side cascodes are gain-boosted, and drives a class-AB Miller-compensated output stage. A constant-gm loop compares replicas of the two pairs, biased from monitors of the real tails, with an N and a P reference transconductor. It adds tail current through a current-steering pair, so the total input gm, the unity-gain frequency and the compensation stay where they were designed over the whole common-mode range. No switch or comparator is in that loop. A res_high_po string from OUT to VREF sets the gain through lvt transmission gates, and a small decoder of kit cells picks the tap. In the second range the amplifier's non-inverting input INA is held at VREF, and RF from OUT and a tapped RIN from INP set the inverting gain.

```
              VDD                                               VDD
               |                                                 |
  INP --[subunity: bypass]-- INA --[input_stage: N and P pairs, boosted folded cascode]--[output_stage: class-AB, Miller]--+-- OUT
   |                          |   ^ added N tail   ^ added P tail    |                                                   |
   |                          +--[gm_loop: monitors, replicas, N and P references, integrator, steering pair]            |
   |                                                                 +-- VSTEER, VTAIL -->[testmux]--> ATEST             |
   +--[subunity: RIN, taps 2 4 8 16 RF]--+                                                                               |
                                         +-- INN <-- transmission gates, gains 1 2 4 8 <---[fb_string: 8 x 5 kOhm]<-----+
                                         +-- INN <-- [subunity: RF and its capacitor] <-----------------------------------+
  G2 G1 G0, CSN SCK SDI, RSTN -->[testctl: kit cells] --> GSEL3..0, BYP, RFEN, RSEL3..0, TSEL1..0
  [bias: beta multiplier with start-up] --> every block                                  VREF (VDD/2)
```

## Blocks

| Cell | Source | Contents |
|---|---|---|
| amprailgain | spice/amprailgain.spice | amp, fb_string, subunity, testmux, testctl |
| amp | spice/amp.spice | core, output_stage, bias |
| core | spice/core.spice, drawn by layout/core.tcl | input_stage and gm_loop, drawn as one cell and simulated as extracted (doc/layout.md) |
| input_stage | xschem/input_stage.sch | lvt pairs, 70 % fixed tails, cascoded summing circuit at a PTAT drop from the rails with gain-boosted output cascodes, floating current source |
| gm_loop | xschem/gm_loop.sch | tail monitors with flipped followers, replica and reference transconductors, folded-cascode comparison, steering pair, whole-tail folding-node compensation |
| output_stage | xschem/output_stage.sch | lvt class-AB output, Miller caps with res_high_po nulling resistors |
| bias | xschem/bias.sch | beta multiplier with a start-up that releases, PTAT cascode gates, class-AB and floating-source stacks, replica drive string |
| fb_string | xschem/fb_string.sch | eight res_high_po units from OUT to VREF, lvt gates to INN |
| subunity | xschem/subunity.sch | RF and the tapped RIN in res_high_po units with their gates at INN, the capacitor across RF, the T-switch bypass from INP to INA and the VREF gate (doc/subunity.md) |
| testmux | xschem/testmux.sch | lvt gates from VSTEER and VTAIL to ATEST |
| testctl | rtl/testctl.sv | gain and range decode, serial key and test mode (doc/testctl.md), synthesised onto sky130_fd_sc_hd by syn/testctl.ys |
| model | model/amprailgain.va | Verilog-A model of the whole amplifier, fitted at each corner by the model bench (doc/model.md) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP | input | signal, common mode 0.1 V to VDD-0.1 V in the first range, anywhere from 0.1 V to VDD-0.1 V in the second |
| VREF | input | reference at VDD/2, the bottom of the gain string |
| OUT | output | drives 10 kOhm to VREF and 10 pF |
| G2 | input | range: 0 for gains 1 to 8, 1 for the inverting gains below unity |
| G1, G0 | input | gain code: 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8, or with G2 high 00 -1/2, 01 -1/4, 10 -1/8, 11 -1/16 |
| CSN, SCK, SDI | input | serial test port, 18-bit frames of key and route set the test mode (doc/testctl.md) |
| RSTN | input | reset of the test logic, held low while VDD ramps |
| ATEST | inout | analog test pin, off in normal operation |

RSTN must be held low while VDD ramps, because the kit's flip-flops have no power-on state. Every testbench does so.

The second range inverts: OUT - VREF is -1/2 to -1/16 of INP - VREF, so the back end negates its code there. INP then drives INN through RIN, 100 kOhm or more at -1/2, while the amplifier's inputs stay at VREF, so the input may swing over the whole range without crossing the input pairs' transitions. Test mode forces the first range and gain 1 whatever G2, G1 and G0 say.

doc/datasheet.md is the datasheet. xschem/amprailgain.sym places the IP in an xschem schematic, and its netlist is a `.include` of the SPICE top.

## Results

The table gives the worst figure of each row over the tt, ss_cold and ff_hot corners. The core is simulated as extracted from its layout and the other blocks from their schematics, except the margin row, whose device probes need the core's schematic. The model rows compare the Verilog-A model with that same circuit, and the logic and flow rows come from Icarus and the OpenROAD flow, which no corner bears on. doc/datasheet.md gives every row at each corner. The Status column is the sign-off command's own wording, which reads "on the schematic" whenever any block of a deck comes from its schematic, so it reads so for the rows with the extracted core too. Rows that are not met, and every part not built yet, are listed in signoff/pending with their reasons.

<!-- results begin -->
Written by scripts/results_table.py from the spec table of `signoff run signoff/amprailgain.toml` (SIGNOFF PASS), run on 2026-12-26 22:38 UTC at commit e9229bb (clean).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| total input gm from its mid-supply value, common mode 0.1 V to VDD-0.1 V, extracted core | at most 10 | 3.0931 | % | ss_cold | 1.0189 | 3.0931 | met on the schematic |
| THD at gain 1, 1.3 Vpp 10 kHz sine into 10 kOhm and 10 pF | at most -60 | -72.17 | dB | ss_cold | -79.939 | -72.17 | met on the schematic |
| unity-gain phase margin at every common mode, 10 kOhm and 10 pF | at least 55 | 72.326 | deg | ff_hot | 72.326 | 80.989 | met on the schematic |
| open-loop DC gain into 10 kOhm | at least 70 | 84.88 | dB | ff_hot | 84.88 | 89.336 | met on the schematic |
| input-referred noise at gain 8, 10 kHz, mid-supply common mode, from .noise | at most 40 | 23.753 | nV/rtHz | ff_hot | 22.262 | 23.753 | met on the schematic |
| input offset sigma, untrimmed, from mismatch, at CM 0.1 V (cmpoint -1), VDD/2 (0) and VDD-0.1 V (1) | at most 5 | 1.1141 | mV | tt cmpoint=-1, sigma of 30 samples | 0.71242 | 1.1141 | met on the schematic |
| supply current at typical | at most 360 | 354.79 | uA | tt | 354.79 | 354.79 | met on the schematic |
| total input gm within 5 % | at most 5 | 3.0931 | % | ss_cold | 1.0189 | 3.0931 | met on the schematic (stretch) |
| THD at gain 1 below -70 dB at typical | at most -70 | -75.222 | dB | tt | -75.222 | -75.222 | met on the schematic (stretch) |
| closed-loop gain error at gains 1, 2, 4 and 8, whole circuit from power-up, typical | at most 1 | 0.034472 | % | tt | 0.034472 | 0.034472 | met on the schematic |
| closed-loop gain error at gains 1, 2, 4 and 8, whole circuit from power-up | at most 1 | 0.18549 | % | ff_hot | 0.012038 | 0.18549 | met on the schematic |
| closed-loop phase margin at gains 2, 4 and 8, mid-supply common mode, 10 kOhm and 10 pF | at least 45 | 66.468 | deg | ff_hot | 66.468 | 76.712 | met on the schematic |
| phase margin of the constant-gm loop at every common mode | at least 45 | 56.682 | deg | ff_hot | 56.682 | 63.002 | met on the schematic |
| unity-gain frequency of the constant-gm loop at every common mode | at least 100 | 135.72 | kHz | tt | 135.72 | 142.63 | met on the schematic |
| bias, loop and output settled after slow and fast supply ramps | at most 50 | 14.04 | us | ss_cold | 8.6213 | 14.04 | met on the schematic |
| model against transistors, closed-loop -3 dB bandwidth at gain 8 | at most 15 | 5.9248 | % | ff_hot | 1.9662 | 5.9248 | met on the schematic |
| self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| routing and DRC violations of the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst setup slack at slow and fast with 5 % derate | at least 0 | 13.471 | ns | tt | 13.471 | 13.471 | met on the schematic |
| worst hold slack at slow and fast with 5 % derate | at least 0 | 0.2946 | ns | tt | 0.2946 | 0.2946 | met on the schematic |
| worst gain-gate resistance over OUT from 0.1 V to VDD-0.1 V | at most 1000 | 856 | Ohm | ss_cold | 230.46 | 856 | met on the schematic |
| worst test-mux gate resistance over 0.1 V to VDD-0.1 V | at most 1000 | 785.49 | Ohm | ss_cold | 298.3 | 785.49 | met on the schematic |
| largest current into or out of VSTEER or VTAIL with the test mux off, ATEST held at VSS or VDD through 100 Ohm, both nodes from 0.1 V to VDD-0.1 V | at most 10 | 3.9724 | nA | ff_hot | 0.0018992 | 3.9724 | met on the schematic |
| current into the idle route's node while the other route drives ATEST, both nodes from 0.1 V to VDD-0.1 V | at most 10 | 3.9724 | nA | ff_hot | 0.0018992 | 3.9724 | met on the schematic |
| output quiescent current from its value at VREF, common mode 0.1 V to VDD-0.1 V, no load current | at most 25 | 3.5962 | % | ff_hot | 2.6971 | 3.5962 | met on the schematic |
| smallest VDS - VDSAT of a core device over common mode and output level 0.1 V to VDD-0.1 V, tails of a pair that has turned off aside, on the schematic | at least 50 | 50.63 | mV | ff_hot | 50.63 | 66.25 | met on the schematic |
| smallest VDS - VDSAT of an output-stage or bias device over common mode and output level 0.1 V to VDD-0.1 V, devices that are off and the output device in triode at its own end of the range aside, on the schematic | at least 50 | 56.53 | mV | ss_cold | 56.53 | 318.03 | met on the schematic |
| imbalance of the constant-gm comparison over common mode, in percent of the references' output | at most 1 | 0.8415 | % | ff_hot | 0.4392 | 0.8415 | met on the schematic |
| start-up current into the bias once running, in percent of the reference current | at most 0.1 | 6.2018e-10 | % | ff_hot | 2.0149e-17 | 6.2018e-10 | met on the schematic |
| shift of OUT at gain 8 after a wrong key and a 19-bit frame with the key, whole circuit; gain 1 would move it 350 mV | at most 2 | 0.024 | mV | ss_cold | 0 | 0.024 | met on the schematic |
| OUT from INP in test mode over common mode 0.1 V to VDD-0.1 V on both routes, with G1 G0 asking for gain 8: 1 % of the 0.8 V from VREF to either end | at most 8 | 1.1637 | mV | ff_hot | 0.77037 | 1.1637 | met on the schematic |
| ATEST from VSTEER or VTAIL over the common-mode sweep of each route, 100 pF on ATEST | at most 5 | 0.3477 | mV | ss_cold | 0.26572 | 0.3477 | met on the schematic |
| smaller of the VSTEER and VTAIL swings seen on ATEST over the common-mode sweep, showing the steering transition | at least 100 | 109.71 | mV | ss_cold | 109.71 | 167.27 | met on the schematic |
| OUT at gain 8 after test mode is left by route 00, from its value before the frames | at most 2 | 0.027 | mV | ss_cold | 0.001 | 0.027 | met on the schematic |
| total input gm from its mid-supply value over 30 fixed mismatch seeds, every seed, common-mode levels at most 100 mV apart | at most 9.5 | 6.7404 | % | ss_cold levels=1 step=0.1 sample 8 | 0.69936 | 6.7404 | met on the schematic |
| THD at gain 1, 1.3 Vpp 10 kHz, over 30 fixed mismatch seeds, every seed | at most -60 | -60.512 | dB | ss_cold sample 6 | -83.381 | -60.512 | met on the schematic |
| worst tap-ratio error of the gain string over 30 fixed mismatch seeds, the share of the function row's 1 % left by the loop | at most 0.65 | 0.51151 | % | ss_cold sample 16 | 0.028977 | 0.51151 | met on the schematic |
| closed-loop -3 dB bandwidth at gain 8 from the model, worst of OUT at VREF and at the 1.3 Vpp full-scale peaks; at least 224 kHz keeps the gain droop at 10 kHz, the top of the signal band, within 0.1 %, a tenth of the function row's gain error | at least 224 | 289.27 | kHz | ss_cold | 289.27 | 602.76 | met on the schematic |
| worst error of the RF path to RIN path ratio at -1/2 to -1/16 over 30 fixed mismatch seeds, gates in, INN at VREF, INP from 0.1 V to VDD-0.1 V, half of the second range's 1 % gain error | at most 0.5 | 0.21941 | % | ss_cold sample 22 | 0.019598 | 0.21941 | met on the schematic |
| worst resistance of the T-switch bypass from INP to INA in the first range, INP from 0.1 V to VDD-0.1 V | at most 1000 | 718.43 | Ohm | ss_cold | 163.53 | 718.43 | met on the schematic |
| worst resistance of the gate from INA to VREF in the second range, INA at VREF, INP at 0.1 V, VREF and VDD-0.1 V | at most 1000 | 386.21 | Ohm | ss_cold | 115.14 | 386.21 | met on the schematic |
| largest INP current of subunity in the first range, INP from 0.1 V to VDD-0.1 V, INN 5 mV either side of INP, OUT at 0.1 V and at VDD-0.1 V | at most 10 | 0.055463 | nA | ff_hot | 0.0148 | 0.055463 | met on the schematic |
| worst gain error at -1/2, -1/4, -1/8 and -1/16, whole circuit from power-up, INP over 0.1 V to VDD-0.1 V, typical | at most 1 | 0.009468 | % | tt | 0.009468 | 0.009468 | met on the schematic |
| worst gain error at -1/2, -1/4, -1/8 and -1/16, whole circuit from power-up, INP over 0.1 V to VDD-0.1 V | at most 1 | 0.049809 | % | ss_cold | 0.005782 | 0.049809 | met on the schematic |
| INP current in the first range at gain 1, INP from 0.1 V to VDD-0.1 V, whole circuit from power-up | at most 10 | 0.66636 | nA | ss_cold | 0.29054 | 0.66636 | met on the schematic |
| THD at -1/2, 1.3 Vpp 10 kHz sine at INP, 10 kOhm and 10 pF | at most -60 | -77.818 | dB | ss_cold | -90.092 | -77.818 | met on the schematic |
| phase margin at -1/2, -1/4, -1/8 and -1/16, probe between the amplifier with its load and the node that feeds RF and the string | at least 55 | 62.942 | deg | ff_hot | 62.942 | 74.084 | met on the schematic |
| lowest closed-loop -3 dB bandwidth from the INP pin over -1/2 to -1/16; 224 kHz keeps the gain droop at 10 kHz within 0.1 % | at least 224 | 375.75 | kHz | ss_cold | 375.75 | 710.3 | met on the schematic |
| time for OUT to come within 1 % of its settled amplitude of itself one period later, after gain 8 to -1/16 at a peak and -1/16 to gain 1 at a trough of a 10 kHz, 80 mV sine at INP | at most 10 | 2.63 | us | ss_cold | 1.52 | 2.63 | met on the schematic |
<!-- results end -->

## Tools

The project needs the `signoff` command on PATH, besides ngspice, xschem, Yosys, Icarus Verilog (iverilog and vvp), OpenVAF, OpenROAD with the OpenROAD flow scripts at FLOW_HOME, Magic, Netgen, KLayout, Python 3 with the packages in requirements.txt, and the SKY130 kit under PDK_ROOT. `signoff run` judges every row of the specification at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

Two commands do the whole set-up on a fresh checkout (Python packages, netlists of the leaves and the synthesised decode) and then their job:

```
make function    # whole amplifier from power-up at tt, prints the gain table
make test        # tests of the measurement and netlist scripts
```

The benches are plain ngspice decks in benches/, one for each row of the specification or group of rows. benches/gm.sp reads gm from one transient over common mode (doc/gm_bench.md). benches/margin.sp prints, over common mode and over output level at every corner, the smallest saturation margin of a core device and of an output-stage or bias device with their names, the loop residual, the monitor-to-tail ratio and the follower's offset shift; it runs the core's schematic, since device probes do not reach an extracted netlist, so these figures stay out of the gm bench, which runs the extracted core. The second range has its own benches: benches/subunity.sp on the leaf alone (ratio of RIN to RF over 30 seeds, gate resistances, INP leakage), benches/subunity_function.sp on the whole circuit from power-up (gain error at the four gains over the input range, and INP current in the first range), benches/subunity_thd.sp, benches/subunity_stability.sp (phase margin by double injection and closed-loop bandwidth) and benches/range_change.sp (settling after changes of range under a 10 kHz sine).

`make logic` runs the Icarus testbench and the reset test of testctl on its RTL and on the synthesised netlist, and `make flow` takes testctl through the stock OpenROAD flow at the slow and fast corners (doc/testctl.md). benches/test_mode.sp enters the key over the serial port on the whole circuit and sweeps the common mode on both test routes. benches/datasheet/test_settle.sp, run by `make characterize`, selects each route once with ATEST at VSS, as after power-up, and INP held at 0.1 V or at VDD-0.1 V, and prints the time ATEST takes to settle in each case.

`make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives that the sign-off corners leave out, and writes crossings/results.md. It takes about a minute on 8 cores and is not part of CI.

`make model` compiles the Verilog-A model, model/amprailgain.va, into build/model/amprailgain.osdi; `make test` and the model bench need it, since the sign-off builds nothing. The model bench fits the model at its corner from short transistor runs and compares the closed-loop bandwidth at gain 8 with the transistors (doc/model.md). `make thd-sweep` runs the THD sweeps over gain and frequency on the fitted model at the three corners and writes model/thd_sweep.md, and `make thd-plot` draws doc/thd_sweep.png (requirements-plot.txt). Neither is part of CI.

`make characterize` runs the datasheet benches (benches/datasheet/ and the gm bench) at tt, ss_cold and ff_hot with the core extracted, from datasheet/characterize.toml, and writes datasheet/results.md. `make datasheet-plots` then draws the gm, closed-loop, noise, supply-rejection and step plots into doc/ from the same run. It needs matplotlib, which requirements-plot.txt lists apart from the packages CI installs. Neither target is part of CI.

`make layout` draws the core in batch Magic into build/layout and writes its LVS schematic, build/spice/core_lvs.spice; `make layout-png` redraws doc/layout.png. doc/layout.md describes the floorplan and its matching.

`make signoff` runs both sign-off configurations: signoff/amprailgain.toml, every row of the specification on the whole amplifier with its core extracted, then signoff/core.toml, the core alone with DRC, LVS, extraction and its gm row. `make results` then copies the first one's spec table into this file and its figures at each corner into the datasheet, and `make test-pin-plot` draws the datasheet's test-pin trace from the same run. `.ci/run` does all of it from a clean clone.

## Layout

![core layout](doc/layout.png)

The core (the input pairs and the constant-gm loop) is drawn by one Magic Tcl script, with the input pairs and the replica and reference pairs in common-centroid arrays with dummies. doc/layout.md has the floorplan, the matching groups and the wiring loads found by extraction.
