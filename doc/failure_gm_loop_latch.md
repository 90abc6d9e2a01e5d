# Latch of the constant-gm loop at full added current

The integrator of the gm loop first loaded its summing nodes NA and NB with 8 uA PMOS sources and NMOS diodes. The gm bench at tt (signoff sim, core and bias) read a total gm of 695 uS above CM = 1.45 V against 447 uS at mid-supply, and the added current was 80 to 90 uA there instead of about 25 uA.

Near the top rail the P replica is off, so the diodes carry the 8 uA less the N replica and reference sinks. At large added current the N replica sinks more than 8 uA from NA, the diode starves, NA falls, and the N replica devices drop into triode. Their output difference then reads as too little gm, so the integrator adds even more current. This state holds itself.

MIP1 and MIP2 now give 16 uA, more than the largest N sink, and the diodes are 4/4. The latch is gone, and the gm bench reads 458 uS at the top of the range at tt.
