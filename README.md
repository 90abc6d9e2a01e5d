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
