* overload: recovery of OUT after the input drives it into either rail, at gain 8 and gain 1

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* Gain 8 to 85 us: INP 0.3 V above VREF for 10 us (OUT asked for 2.4 V
* above VREF), back to VREF+50 mV, then the same below. Gain 1 from 85 us:
* INP at VDD, back to VREF+0.4 V, then at VSS, back to VREF-0.4 V.
* 10 ns edges, 20 us after each return.
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 pwl(0 {vdd/2}
+ 25u {vdd/2} 25.01u {vdd/2+0.3} 35u {vdd/2+0.3} 35.01u {vdd/2+0.05}
+ 55u {vdd/2+0.05} 55.01u {vdd/2-0.3} 65u {vdd/2-0.3} 65.01u {vdd/2-0.05}
+ 85u {vdd/2-0.05} 85.01u {vdd/2+0.4}
+ 95u {vdd/2+0.4} 95.01u {vdd} 105u {vdd} 105.01u {vdd/2+0.4}
+ 125u {vdd/2+0.4} 125.01u 0 135u 0 135.01u {vdd/2-0.4})
RINP INS INP 1k

* gain 8, then gain 1 from 85 us
VG G1S 0 pwl(0 0 10u {vdd} 85u {vdd} 85.01u 0)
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
tran 5n 155u 0 10n
wrdata overload.dat v(out) v(inp) v(vref)
.endc
.end
