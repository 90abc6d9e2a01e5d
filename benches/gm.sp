* gm: total input transconductance of the core over common mode, loaded by the output stage
.include spice/core.spice
* blocks outside the core, from their schematics when the core alone is drawn
.include build/spice/output_stage.spice
.include build/spice/bias.spice
.include build/spice/testmux.spice

* Method. The amplifier is a follower into its load, so X2 and Y2 sit at its
* own operating point. A current stepped between -1 and +1 uA into X2 and Y2
* together (half into each) must be taken up by the core, so
* gm = 2 uA / (step of INP - INN), read after each half has settled. One
* transient carries every common-mode level: under the simulator's HSPICE
* mode each operating point is solved from scratch, which costs more than the
* whole transient on the extracted core. Checked against the small-signal AC
* current into X2 and Y2 held at the same operating point (benches/gm_ac.sp):
* tests/test_gm_method.py runs both on the schematic.

.param atest=0
* common-mode step, and the number of ATEST levels swept (1 holds it at VSS)
.param step=0.025 levels=2
* one segment per level: the level ramps in over tramp at its start, the
* injected current turns over at its start and at its middle
.param tseg=35u tramp=4u iinj=0.5u
* an even number of equal intervals no wider than step, so that 0.1 V,
* VDD/2 and VDD-0.1 V are levels at every supply
* the sign-off sets step only where the deck writes {step} itself
.param widest={step}
.param intervals={2*ceil((vdd - 0.2)/(2*widest) - 1e-6)}
.param pitch={(vdd - 0.2)/intervals}
.param points={intervals + 1}
.tran 0.5u {points*tseg} 0 0.5u
VLEVELS LEVELSN 0 {levels}
RLEVELS LEVELSN 0 1meg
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

* test mux off, the tester holding ATEST at VSS (atest=0) or VDD (atest=1)
Xmux VSTEER VTAIL ATEST TSEL1 TSEL0 VDD 0 testmux
RTS1 TSEL1 0 100
RTS0 TSEL0 0 100
VAT ATS 0 {atest*vdd}
RAT ATS ATEST 100

.control
set num_threads=1
save v(inp) v(out) v(cms) v(levelsn) v(pointsn) v(tsegn) v(iinjn)
set worst = 0
set dev_vdd = none
set side = 0
set last_side = 0
while $side <= $last_side
  if $side > 0
    alterparam atest=$side
    reset
  end
  run
  if $side = 0
    let last = v(levelsn)[0] - 1
    set last_side = "$&last"
  end
  let points = v(pointsn)[0]
  let tseg = v(tsegn)[0]
  let iinj = v(iinjn)[0]
  set tseg = "$&tseg"
  set iinj = "$&iinj"
  let middle = floor((points - 1)/2 + 0.5)
  set points = "$&points"
  set middle = "$&middle"
  let vd = v(inp) - v(out)
  let gm = vector($points)
  set k = 0
  while $k < $points
    * read 1.5 us before each turn of the current, clear of the ramp
    let ta = ($k + 0.5)*$tseg - 1.5e-6
    let tb = ($k + 1)*$tseg - 1.5e-6
    set ta = "$&ta"
    set tb = "$&tb"
    meas tran vplus find vd at=$ta
    meas tran vminus find vd at=$tb
    meas tran cmk find v(cms) at=$ta
    let g = 4*$iinj/abs(vminus - vplus)
    let gm[$k] = g
    echo "atest $side cm $&cmk: gm $&g S"
    let next = $k + 1
    set k = "$&next"
  end
  let mid = gm[$middle]
  let deviation = vecmax(100*abs(gm/mid - 1))
  set deviation = "$&deviation"
  if $deviation > $worst
    set worst = $deviation
  end
  if $side = 0
    let mid_us = 1e6*mid
    let low_us = 1e6*vecmin(gm)
    let high_us = 1e6*vecmax(gm)
    set mid_us = "$&mid_us"
    set low_us = "$&low_us"
    set high_us = "$&high_us"
    set dev_vss = $deviation
  else
    set dev_vdd = $deviation
  end
  let next = $side + 1
  set side = "$&next"
end

echo "dev_pct = $worst"
echo "dev_atest_vss_pct = $dev_vss"
if $last_side > 0
  echo "dev_atest_vdd_pct = $dev_vdd"
end
echo "mid_us = $mid_us"
echo "min_us = $low_us"
echo "max_us = $high_us"
.endc
.end
