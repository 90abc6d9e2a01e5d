* gm_cm: total input gm and follower error of the core over common mode, for the model fit
.include header.spice
.include cells.spice

* Same method as benches/gm.sp (doc/gm_bench.md): a follower into its load,
* +-0.5 uA into X2 and Y2 together, one 35 us segment for each level. ATEST
* is held at VSS. The mean of INP - OUT over both halves is the follower's
* error at that level.
.param step=0.1 tseg=35u tramp=4u iinj=0.5u
.param intervals={2*ceil((vdd - 0.2)/(2*step) - 1e-6)}
.param pitch={(vdd - 0.2)/intervals}
.param points={intervals + 1}
.tran 0.5u {points*tseg} 0 0.5u
VPOINTS POINTSN 0 {points}
RPOINTS POINTSN 0 1meg
VTSEG TSEGN 0 {tseg}
RTSEG TSEGN 0 1meg
VIINJ IINJN 0 {iinj}
RIINJ IINJN 0 1meg

* supplies and inputs
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
BCM CMS 0 V = 0.1 + {pitch}*max(0, floor(time/tseg) - 1 + min((time - tseg*floor(time/tseg))/tramp, 1))
RINP CMS INP 1k
BIX 0 X2 I = iinj*(-1 + 2*min((time - tseg*floor(time/tseg))/tramp, 1) - 2*min(max(time - tseg*floor(time/tseg) - tseg/2, 0)/tramp, 1))
BIY 0 Y2 I = iinj*(-1 + 2*min((time - tseg*floor(time/tseg))/tramp, 1) - 2*min(max(time - tseg*floor(time/tseg) - tseg/2, 0)/tramp, 1))

Xcore VDD 0 INP OUT X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFQ VRNH VRNL VRPH VRPL VSTEER VTAIL INT INT core
Xout VDD 0 X2 Y2 OUT VFN VFP output_stage
Xbias VDD 0 VBN VBP VCN VCP VFN VFP VFQ VRNH VRNL VRPH VRPL bias
RLOAD OUT VREF 10k
CLOAD OUT 0 10p

* test mux off, ATEST held at VSS
Xmux VSTEER VTAIL ATEST TSEL1 TSEL0 VDD 0 testmux
RTS1 TSEL1 0 100
RTS0 TSEL0 0 100
RAT ATEST 0 100

.control
set num_threads=1
save v(inp) v(out) v(cms) v(pointsn) v(tsegn) v(iinjn)
run
let points = v(pointsn)[0]
let tseg = v(tsegn)[0]
let iinj = v(iinjn)[0]
set points = "$&points"
set tseg = "$&tseg"
set iinj = "$&iinj"
let vd = v(inp) - v(out)
set k = 0
while $k < $points
  let ta = ($k + 0.5)*$tseg - 1.5e-6
  let tb = ($k + 1)*$tseg - 1.5e-6
  set ta = "$&ta"
  set tb = "$&tb"
  let vplus = -1
  let vminus = -1
  meas tran vplus find vd at=$ta
  meas tran vminus find vd at=$tb
  meas tran cmk find v(cms) at=$ta
  let g = 4*$iinj/abs(vminus - vplus)
  let error = (vplus + vminus)/2
  echo "level $k: cm $&cmk gm $&g error $&error"
  let next = $k + 1
  set k = "$&next"
end
echo "levels = $points"
.endc
.end
