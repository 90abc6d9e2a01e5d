* range: linear input range at gain 1 and output swing at gain 8, from slow ramps into 10 kOhm

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* At gain 1 INP ramps from 0.35 V down to VSS and from VDD-0.35 V up to
* VDD, at 10 mV/us. At gain 8 from 140 us the same OUT levels are asked
* for through INP at an eighth of the distance from VREF. The ramps run
* outward so that each starts where the amplifier is linear.
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 pwl(0 {vdd/2}
+ 30u {vdd/2} 31u 0.35 40u 0.35 75u 0
+ 80u 0 81u {vdd-0.35} 90u {vdd-0.35} 125u {vdd}
+ 130u {vdd} 131u {vdd/2} 150u {vdd/2}
+ 151u {vdd/2+(0.35-vdd/2)/8} 160u {vdd/2+(0.35-vdd/2)/8} 195u {vdd/2-vdd/14}
+ 200u {vdd/2-vdd/14} 201u {vdd/2+(vdd/2-0.35)/8} 210u {vdd/2+(vdd/2-0.35)/8} 245u {vdd/2+vdd/14})
RINP INS INP 1k

* gain 1, then gain 8 from 135 us
VG G1S 0 pwl(0 0 135u 0 135.01u {vdd})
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
option reltol=1e-5
save v(out) v(inp) v(vref)
tran 10n 245u 0 50n
wrdata range.dat v(out) v(inp) v(vref)
.endc
.end
