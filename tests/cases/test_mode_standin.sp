* stand-in for amprailgain with known test-pin settling, for the test_mode bench's method
* An ideal follower. VSTEER is vsteer_dc behind rsteer and VTAIL is vtail_dc
* behind rtail, both in proportion to VDD as it ramps, so ATEST starts at 0 V.
* Switches timed to the bench's frames (CSN rising at 33.852 us and
* 361.852 us, route 00 at 689.852 us) join ATEST to VSTEER and then to
* VTAIL, so with the bench's 100 pF ATEST settles exponentially with time
* constants of rsteer x 100 pF and rtail x 100 pF from known starting levels.
.param vsteer_dc=1.2 vtail_dc=0.8 rsteer=50k rtail=60k
.subckt amprailgain VDD VSS INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2
EOUT OUT VSS INP VSS 1
RINP INP VSS 1g
RREF VREF VSS 1g
ESD SD VSS VDD VSS {vsteer_dc/vdd}
RSTEER SD VSTEER {rsteer}
ETD TD VSS VDD VSS {vtail_dc/vdd}
RTAIL TD VTAIL {rtail}
VC1 C1 VSS pwl(0 0 33.852u 0 33.853u 1 361.852u 1 361.853u 0)
VC2 C2 VSS pwl(0 0 361.852u 0 361.853u 1 689.852u 1 689.853u 0)
S1 VSTEER ATEST C1 VSS route
S2 VTAIL ATEST C2 VSS route
.model route sw vt=0.5 vh=0 ron=1 roff=1e12
.ends amprailgain
