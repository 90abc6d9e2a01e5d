* supply: current of the whole amplifier after power-up, gain 1, input at 0.1 V, VREF and VDD-0.1 V

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
* input: VREF from power-up, then 0.1 V and VDD-0.1 V, 20 us each
VIN INS 0 pwl(0 {vdd/2} 50u {vdd/2} 50.01u 0.1 70u 0.1 70.01u {vdd-0.1})
RINP INS INP 1k
RG1 G1 0 100
RG2 G2 0 100
RG0 G0 0 100
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2 amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
tran 20n 90u 0 100n

* The current into the load comes from VDD only while OUT is above VREF,
* and it is the load's, so it is taken off.
let load = (v(out) - v(vref))/10k
let net = -i(vdd) - (load + abs(load))/2
meas tran idd_vref avg net from=40u to=50u
meas tran idd_low avg net from=60u to=70u
meas tran idd_high avg net from=80u to=90u
let idd_vref_ua = 1e6*idd_vref
let idd_low_ua = 1e6*idd_low
let idd_high_ua = 1e6*idd_high
let idd_ua = max(idd_vref_ua, max(idd_low_ua, idd_high_ua))
echo "idd_vref_ua = $&idd_vref_ua"
echo "idd_cm_low_ua = $&idd_low_ua"
echo "idd_cm_high_ua = $&idd_high_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
