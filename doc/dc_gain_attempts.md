# Open-loop gain at the ends of the output range

The openloop bench takes the gain at every pair of input common mode (0.1 V, VREF, VDD - 0.1 V) and output level (0.1 V to VDD - 0.1 V) into 10 kOhm to VREF. With the output at VREF it is 83 to 87 dB at the three corners. With OUT = VDD - 0.1 V it falls to about 57 dB, so the row dc_gain (at least 70 dB) is missed at every corner. The miss is on the pending list with its best figure.

## Why it falls

At OUT = VDD - 0.1 V the output PMOS sources about 90 uA of load current and its idle partner with only 0.1 V across it, so it is deep in triode. Its drain conductance is then close to its transconductance, and the output stage gives 0 to 6 dB where it gives about 26 dB at mid-rail. The first stage has to supply the rest, and it gives about 60 dB. That figure is set by the resistance of the top folding node. The summing sources MPS1 and MPS2 sit only s (0.14 to 0.20 V) below VDD, about 50 mV above their VDSAT, where their intrinsic gain is near 20. s cannot grow, because at ff_hot the top cascode shares VSG(MOP) at its idle current (about 0.36 V) with the source (see "Summing circuit out of saturation at ff_hot").

## Attempts

Each figure is the gain with CM = VREF and OUT = VDD - 0.1 V, from ngspice runs of the openloop sweep on the scratch netlists of the redesigned core, before its first commit (1a29948).

| Attempt | Change | tt | ff_hot |
|---|---|---|---|
| start | redesigned core, cascodes at L = 1 | 51.5 dB | 49.3 dB |
| 1 | cascodes MPC1/MPC2 320/2 and MNC1/MNC2 120/2, L doubled at the same W/L | 56.3 dB | 54.7 dB |
| 2 | MAB2 3/1 in moderate inversion, so the idle NMOS falls from about 62 to 31 uA at the top rail | 57.7 dB | 56.1 dB |
| 3 | summing sources 400/5 in place of 200/2.5 | 59.4 dB | 57.6 dB |

The sign-off figure of the design as committed is in the README's table.

## What it would take

About 13 dB more of first-stage gain at the output ends. Gain-boosting the cascodes needs an amplifier that works with its input 0.2 V from a rail, which a single lvt device cannot do at ff_hot, and negative-conductance enhancement of the summing node depends on matching its conductance over corners. Both are larger changes than this issue's. The closed-loop gain error over the whole output range, which is what the integrator sees, holds: the function row reads 0.31 % at worst against 1 %.
