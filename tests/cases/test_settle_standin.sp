* stand-in for amprailgain with known test-pin settling, for the test_settle bench's method
* An ideal follower. When the frame ends (CSN rising at 31.852 us) switches
* join ATEST to VSTEER or to VTAIL, as the route bits ask: the frame's 17th
* bit, sampled from SDI, is 0 for route 01 (VSTEER) and 1 for route 10 (VTAIL).
* VSTEER is INP behind rsteer and VTAIL is INP/2 + 0.3 V behind rtail, so with
* the bench's 100 pF ATEST rises from 0 V exponentially, with a time constant
* of rsteer x 100 pF or rtail x 100 pF, to a level set by INP. ATEST is held
* at VSS until then, as the amplifier's would be after power-up.
.param rsteer=50k rtail=120k
.subckt amprailgain VDD VSS INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2
EOUT OUT VSS INP VSS 1
RINP INP VSS 1g
RREF VREF VSS 1g
ESD SD VSS INP VSS 1
RSTEER SD VSTEER {rsteer}
ETD TD0 VSS INP VSS 0.5
VTD TD TD0 0.3
RTAIL TD VTAIL {rtail}
* the 17th bit is on SDI from 31.607 to 31.705 us
VW W VSS pwl(0 0 31.62u 0 31.621u 1 31.69u 1 31.691u 0)
SR SDI RT W VSS route
CRT RT VSS 1p
VE E VSS pwl(0 0 31.852u 0 31.853u 1)
VH H VSS pwl(0 1 31.852u 1 31.853u 0)
S0 ATEST VSS H VSS route
S1 VSTEER N1 E VSS route
S1B N1 ATEST VDD RT route
S2 VTAIL N2 E VSS route
S2B N2 ATEST RT VSS route
.model route sw vt=0.5 vh=0 ron=1 roff=1e12
.ends amprailgain
