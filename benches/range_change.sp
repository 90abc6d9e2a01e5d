* range_change: whole amplifier from power-up, a 10 kHz sine at INP, gain code changed across the ranges at the sine's peaks

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* 80 mV at INP keeps gain 8 inside the output range at every corner
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 sin({vdd/2} 0.08 10k)
RINP INS INP 1k

* gain code G2 G1 G0: 011 (gain 8) from power-up, 111 (-1/16) at the peak at
* 125 us, 000 (gain 1) at the trough at 275 us; each code holds for the 20 us
* read after its change and the same 20 us one period later
VG2 G2S 0 pwl(0 0 125u 0 125.01u {vdd} 275u {vdd} 275.01u 0)
VG1 G1S 0 pwl(0 0 10u {vdd} 275u {vdd} 275.01u 0)
VG0 G0S 0 pwl(0 0 10u {vdd} 275u {vdd} 275.01u 0)
RG2 G2S G2 100
RG1 G1S G1 100
RG0 G0S G0 100

* serial port idle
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
set wr_singlescale
set wr_vecnames
* only the nodes measured are kept
save v(out)
tran 20n 400u 0 200n
wrdata range_change.dat v(out)
.endc
.end
