# amprailgain

amprailgain is a rail-to-rail programmable-gain amplifier for SKY130 that drives the SAR ADC of a wearable biosignal chip. It gives gains of 1, 2, 4 and 8 V/V from one supply of 1.62 to 1.98 V between -20 and 85 C, and it takes an input whose common mode can sit anywhere from 0.1 V to VDD-0.1 V.

A complementary NMOS and PMOS input pair is folded into a cascoded summing circuit and drives a class-AB Miller-compensated output stage. A constant-gm loop compares replicas of the two pairs, biased from monitors of the real tails, with an N and a P reference transconductor. It adds tail current through a current-steering pair, so the total input gm, the unity-gain frequency and the compensation stay where they were designed over the whole common-mode range. No switch or comparator is in that loop. A res_high_po string from OUT to VREF sets the gain through lvt transmission gates, and a small decoder of kit cells picks the tap.

```
              VDD                                               VDD
               |                                                 |
  INP ---+--[input_stage: N and P pairs, folded cascode]--[output_stage: class-AB, Miller]--+-- OUT
         |        ^ added N tail   ^ added P tail    |                                       |
         |        |                |                 +-- VSTEER, VTAIL -->[testmux]--> ATEST |
         +--[gm_loop: monitors, replicas, N and P references, integrator, steering pair]     |
                                                                                             |
  INN <------------- transmission gates, gains 1 2 4 8 <---[fb_string: 8 x 5 kOhm]<---------+
                        ^ GSEL3..GSEL0                           |
  G1 G0, CSN SCK SDI, RSTN -->[testctl: kit cells]             VREF (VDD/2)
  [bias: beta multiplier with start-up] --> every block
```

## Blocks

| Cell | Source | Contents |
|---|---|---|
| amprailgain | spice/amprailgain.spice | amp, fb_string, testmux, testctl |
| amp | spice/amp.spice | core, output_stage, bias |
| core | spice/core.spice | input_stage, gm_loop |
| input_stage | xschem/input_stage.sch | lvt pairs, 70 % fixed tails, cascoded summing circuit, floating current source |
| gm_loop | xschem/gm_loop.sch | tail monitors, replica and reference transconductors, integrator, steering pair, folding-node compensation |
| output_stage | xschem/output_stage.sch | lvt class-AB output, Miller caps with res_high_po nulling resistors |
| bias | xschem/bias.sch | beta multiplier with start-up, cascode and class-AB stacks, replica bias string |
| fb_string | xschem/fb_string.sch | eight res_high_po units from OUT to VREF, lvt gates to INN |
| testmux | xschem/testmux.sch | lvt gates from VSTEER and VTAIL to ATEST |
| testctl | rtl/testctl.sv | gain decode, synthesised onto sky130_fd_sc_hd by syn/testctl.ys |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP | input | signal, common mode 0.1 V to VDD-0.1 V |
| VREF | input | reference at VDD/2, the bottom of the gain string |
| OUT | output | drives 10 kOhm to VREF and 10 pF |
| G1, G0 | input | gain code: 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8 |
| CSN, SCK, SDI | input | serial test port, not decoded yet |
| RSTN | input | reset of the test logic, held low while VDD ramps |
| ATEST | inout | analog test pin, off in normal operation |

RSTN must be held low while VDD ramps, because the kit's flip-flops have no power-on state. Every testbench does so.

## Results

The table gives the worst figure of each row over the tt, ss_cold and ff_hot corners. Every figure comes from the schematic netlists, since nothing is drawn yet. Rows that are not met, and every part not built yet, are listed in signoff/pending with their reasons.

<!-- results begin -->
Written by scripts/results_table.py from the spec table of `signoff run signoff/amprailgain.toml` (SIGNOFF OPEN), run on 2026-12-25 04:54 UTC at commit 9c0ce68 (clean).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| total input gm from its mid-supply value, common mode 0.1 V to VDD-0.1 V, extracted core | at most 10 | 18.889 | % | ff_hot | 8.9433 | 18.889 | missed on the schematic |
| THD at gain 1, 1.3 Vpp 10 kHz sine into 10 kOhm and 10 pF | at most -60 | -64.726 | dB | ff_hot | -83.39 | -64.726 | met on the schematic |
| unity-gain phase margin at every common mode, 10 kOhm and 10 pF | at least 55 | 74.328 | deg | ff_hot | 74.328 | 79.53 | met on the schematic |
| open-loop DC gain into 10 kOhm | at least 70 | 59.667 | dB | ff_hot | 59.667 | 90.498 | missed on the schematic |
| input-referred noise at gain 8, 10 kHz, mid-supply common mode, from .noise | at most 40 | 18.58 | nV/rtHz | ff_hot | 17.95 | 18.58 | met on the schematic |
| input offset sigma, untrimmed, from mismatch, at CM 0.1 V (cmpoint -1), VDD/2 (0) and VDD-0.1 V (1) | at most 5 | 1.0532 | mV | tt cmpoint=1, sigma of 30 samples | 0.83853 | 1.0532 | met on the schematic |
| supply current at typical | at most 360 | 329.93 | uA | tt | 329.93 | 329.93 | met on the schematic |
| total input gm within 5 % | at most 5 | 18.889 | % | ff_hot | 8.9433 | 18.889 | missed on the schematic (stretch) |
| THD at gain 1 below -70 dB at typical | at most -70 | -83.39 | dB | tt | -83.39 | -83.39 | met on the schematic (stretch) |
| closed-loop gain error at gains 1, 2, 4 and 8, whole circuit from power-up, typical | at most 1 | 0.10377 | % | tt | 0.10377 | 0.10377 | met on the schematic |
| closed-loop gain error at gains 1, 2, 4 and 8, whole circuit from power-up | at most 1 | 0.88516 | % | ff_hot | 0.025539 | 0.88516 | met on the schematic |
| closed-loop phase margin at gains 2, 4 and 8, mid-supply common mode, 10 kOhm and 10 pF | at least 45 | 72.569 | deg | ff_hot | 72.569 | 79.628 | met on the schematic |
| phase margin of the constant-gm loop at every common mode | at least 45 | 87.368 | deg | ff_hot | 87.368 | 93.015 | met on the schematic |
| unity-gain frequency of the constant-gm loop at every common mode | at least 100 | 114.91 | kHz | ff_hot | 114.91 | 218.88 | met on the schematic |
| bias, loop and output settled after slow and fast supply ramps | at most 50 | 3.6554 | us | ss_cold | 1.0604 | 3.6554 | met on the schematic |
| model against transistors, closed-loop -3 dB bandwidth at gain 8 | at most 15 |  | % |  |  |  | not measured |
| self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at slow and fast with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at slow and fast with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst gain-gate resistance over OUT from 0.1 V to VDD-0.1 V | at most 1000 | 855.99 | Ohm | ss_cold | 230.46 | 855.99 | met on the schematic |
<!-- results end -->

## Tools

The project needs the `signoff` command on PATH, besides ngspice, xschem, Yosys, Python 3 with the packages in requirements.txt, and the SKY130 kit under PDK_ROOT. `signoff run` judges every row of the specification at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

Two commands do the whole set-up on a fresh checkout (Python packages, netlists of the leaves and the synthesised decode) and then their job:

```
make function    # whole amplifier from power-up at tt, prints the gain table
make test        # tests of the measurement and netlist scripts
```

`make signoff` runs the whole sign-off, and `make results` then copies its spec table into this file. `.ci/run` does all of it from a clean clone.
