* supply: current of the whole amplifier after power-up, gain 1, input at VREF

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 {vdd/2}
RINP INS INP 1k
RG1 G1 0 100
RG0 G0 0 100
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
tran 20n 50u 0 100n
meas tran idd avg i(vdd) from=40u to=50u
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
