* subunity_thd: gain -1/2, 1.3 Vpp at 10 kHz at INP into 10 kOhm and 10 pF

.include spice/amprailgain.spice

VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 sin({vdd/2} 0.65 10k)
RINP INS INP 1k
* second range, G1 G0 = 00 for -1/2
VG2 G2S 0 {vdd}
RG2 G2S G2 100
RG1 G1 0 100
RG0 G0 0 100
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100
* reset held, since the test register has no power-on state and this bench
* starts from an operating point
VRST RSTS 0 0
RRST RSTS RSTN 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2 amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 20 us to settle from the operating point, then one period measured, as in
* the thd bench; only the measured nodes are kept
save v(out) v(vref)
tran 0.5u 120u 0 0.5u
wrdata thd.dat v(out) v(vref)
.endc
.end
