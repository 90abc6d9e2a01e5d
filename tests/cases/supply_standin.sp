* stand-in for amprailgain with a known supply current, for the supply bench's method
* An ideal follower whose VDD current is the quiescent qpeak, less a triangle
* 60 uA deep and 0.3 V wide each side about cmpeak, plus the current it
* sources into OUT. Output current moves the quiescent by gload per 10 uA, up
* to 10 uA, as a throttling (negative) or a boosting (positive) output stage would.
* Gear integration, since the ideal source into 10 pF rings under the
* trapezoidal rule and the output-current term would rectify it.
.option method=gear
.param qpeak=360u cmpeak=0.45 gload=0
.subckt amprailgain VDD VSS INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2
EOUT OUTI VSS INP VSS 1
VPROBE OUTI OUT 0
BQ VDD VSS I = {qpeak} - 60u*min(abs(v(inp, vss) - {cmpeak})/0.3, 1)
+ + max(i(vprobe), 0) + {gload}*min(abs(i(vprobe))/10u, 1)
RINP INP VSS 1g
RREF VREF VSS 1g
.ends amprailgain
