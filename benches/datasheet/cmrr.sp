* cmrr: follower offset over common mode, VREF and the load at the input's level

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* VREF follows the input, so no current flows in the load or the string
* and the offset moves with common mode alone. The staircase holds VDD/2 to
* 30 us, then runs from 0.1 V to VDD-0.1 V in even steps no wider than
* 0.1 V, 12 us a level with a 1 us ramp into each.
.param intervals={2*ceil((vdd - 0.2)/0.2 - 1e-6)}
.param pitch={(vdd - 0.2)/intervals}
.param tlevel=12u
.tran 10n {30u + (intervals + 1)*tlevel} 0 50n
BCM CMS 0 V = time < 30u ? vdd/2 : (min(floor((time - 30u)/tlevel), intervals) == 0 ? vdd/2 : 0.1 + pitch*(min(floor((time - 30u)/tlevel), intervals) - 1)) + (0.1 + pitch*min(floor((time - 30u)/tlevel), intervals) - (min(floor((time - 30u)/tlevel), intervals) == 0 ? vdd/2 : 0.1 + pitch*(min(floor((time - 30u)/tlevel), intervals) - 1)))*min((time - 30u - tlevel*min(floor((time - 30u)/tlevel), intervals))/1u, 1)
RINP CMS INP 1k
RVREF CMS VREF 100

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
set wr_singlescale
set wr_vecnames
* The offset moves by tens of microvolts a level, below the default tolerance.
option reltol=1e-5
save v(out) v(inp)
run
wrdata cmrr.dat v(out) v(inp)
.endc
.end
