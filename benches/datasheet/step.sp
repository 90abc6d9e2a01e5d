* step: full-scale output steps at gain 1 and gain 8, for slew rate and settling

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* OUT from 0.1 V to VDD-0.1 V and back, 20 us a level, at gain 1 from 40 us
* and at gain 8 from 120 us; 10 ns input edges
.param swing={vdd/2 - 0.1}
* At gain 8 the load and string current moves VREF through its 100 Ohm by
* kref of OUT's distance from it, so the input step is widened to match.
.param kref={100*(1/10k + 1/40k)}
.param swing8={swing*(kref + 1/8)/(1 + kref)}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 pwl(0 {vdd/2}
+ 30u {vdd/2} 30.01u {vdd/2-swing}
+ 40u {vdd/2-swing} 40.01u {vdd/2+swing}
+ 60u {vdd/2+swing} 60.01u {vdd/2-swing}
+ 80u {vdd/2-swing} 80.01u {vdd/2}
+ 110u {vdd/2} 110.01u {vdd/2-swing8}
+ 120u {vdd/2-swing8} 120.01u {vdd/2+swing8}
+ 140u {vdd/2+swing8} 140.01u {vdd/2-swing8})
RINP INS INP 1k

* gain 1, then gain 8 from 90 us
VG G1S 0 pwl(0 0 90u 0 90.01u {vdd})
RG1 G1S G1 100
RG2 G2 0 100
RG0 G1S G0 100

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
save v(out) v(inp) v(vref)
tran 5n 160u 0 10n
wrdata step.dat v(out) v(inp) v(vref)
.endc
.end
