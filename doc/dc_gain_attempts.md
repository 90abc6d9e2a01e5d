# Open-loop gain at the ends of the output range

The openloop bench takes the gain at every pair of input common mode (0.1 V, VREF, VDD - 0.1 V) and output level (0.1 V to VDD - 0.1 V) into 10 kOhm to VREF, and the row dc_gain holds the worst of them to 70 dB. Rail-to-rail amplifiers are specified this way, and the SAR driver does swing there. The first release gave 83 to 87 dB with the output at VREF and 57.2 dB at worst, at ff_hot with OUT = VDD - 0.1 V.

## Where the gain went

The gain was split by stage at the worst points on the schematic core, reading the gain from the input to X2 and from X2 to OUT (scratch decks of the openloop sweep at ff_hot, not kept).

| OUT | Input to X2 | X2 to OUT | Total |
|---|---|---|---|
| VDD - 0.1 V, CM = VDD - 0.1 V | 68.5 dB | -11.2 dB | 57.2 dB |
| 0.1 V, CM = 0.1 V | 54.4 dB | 13.5 dB | 67.9 dB |
| VREF, CM = VREF | 61.6 dB | 25.9 dB | 87.4 dB |

With OUT at the top, MOP has 0.097 V across it against a VDSAT of 0.50 V, so the output stage loses gain and the first stage has to make it up. The first stage gave about 68 dB there, set by the resistance of the output-side cascodes MPC2 and MNC2, whose intrinsic gain at L = 2 is modest at the branch current. With OUT at the bottom, MON sank 207 uA in triode, because the class-AB control barely throttled MOP: MOP kept 118.5 of its 124.9 uA idle at ff_hot. The extracted core of the sign-off run read 67.4 dB at that point.

## Earlier attempts

Each figure is the gain with CM = VREF and OUT = VDD - 0.1 V, from ngspice runs of the openloop sweep on the scratch netlists of the redesigned core, before its first commit (1a29948). They raised the cascode and source resistances and cut the idle NMOS at the top, and gained about 6 dB in all.

| Attempt | Change | tt | ff_hot |
|---|---|---|---|
| start | redesigned core, cascodes at L = 1 | 51.5 dB | 49.3 dB |
| 1 | cascodes MPC1/MPC2 320/2 and MNC1/MNC2 120/2, L doubled at the same W/L | 56.3 dB | 54.7 dB |
| 2 | MAB2 3/1 in moderate inversion, so the idle NMOS falls from about 62 to 31 uA at the top rail | 57.7 dB | 56.1 dB |
| 3 | summing sources 400/5 in place of 200/2.5 | 59.4 dB | 57.6 dB |

## Gain-boosted output cascodes

The output-side cascodes are regulated. Each has an auxiliary amplifier that holds its source at the potential of the matching folding node on the other side, FT2 at FT1 for MPC2 and FB2 at FB1 for MNC2, so the cascode's output resistance grows by the auxiliary's gain. How much boost the row needs was measured first with ideal controlled sources in place of the auxiliaries, gate = VCP - A(FT2 - FT1) and the same for MNC2 against FB1, on the schematic core at ff_hot. The worst gain over common mode and output level was 75.9 dB with A = 10, 85.1 dB with A = 31.6 and 103.3 dB with A = 1000, against 57.2 dB without boost. An auxiliary of about 30 dB gives the row 15 dB of margin.

FT1 and FT2 sit 0.14 to 0.22 V below VDD and FB1 and FB2 0.15 to 0.20 V above VSS, so each auxiliary has an input pair of the opposite type. A single common-source device cannot sense a node that close to its rail at ff_hot, but a differential pair can. The auxiliaries are current-mirror amplifiers of about 2 uA of tail each, described in xschem/input_stage.sch, with a DC gain of 33 to 35 dB and a unity-gain frequency of 4.4 to 6.9 MHz, between the closed-loop bandwidth at gain 1 (2.8 to 4 MHz) and the output pole.

The class-AB control was changed at the same time. MAB1 went from 40/0.5 in weak inversion to 14/1 in moderate inversion, so X2 rises further when MON sinks hard, and the idle MOP falls to 60 to 80 % of its quiescent current with OUT = 0.1 V, where it kept 93 to 97 %. A deeper throttle is limited by MPC2, whose VSD shrinks as X2 rises. MAB2 went to 6/1 and MON to 120/0.5, so MAB2 keeps its saturation margin with OUT at the top at ss_cold.

## Result

The row is met at every corner. The figures are in the README's table and in the datasheet, from the sign-off run that they name.
