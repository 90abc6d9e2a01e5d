* gm: total input transconductance of the core over common mode, loaded by the output stage
.include spice/core.spice
* blocks outside the core, from their schematics when the core alone is drawn
.include build/spice/output_stage.spice
.include build/spice/bias.spice
.include build/spice/testmux.spice

.param atest=0

* supplies and inputs
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VCM CMS 0 {vdd/2}
VIN INS CMS dc 0 ac 1
RINP INS INP 1k

* The amplifier is a follower at DC only, so X2 and Y2 sit at its own
* operating point. 1 F to ground shorts them for the AC current, which is
* read in VSX2 and VSY2.
LSERVO OUT INN 1e12
CSERVO INN 0 1
CX2 X2 NX2 1
VSX2 NX2 0 dc 0
CY2 Y2 NY2 1
VSY2 NY2 0 dc 0

Xcore VDD 0 INP INN X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFQ VRNH VRNL VRPH VRPL VSTEER VTAIL INT INT core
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
op
let points = floor((v(vdd) - 0.2)/0.025 + 1e-6) + 1
let middle = floor((points - 1)/2 + 0.5)
set points = "$&points"
set middle = "$&middle"
set worst = 0
set worst_cm = 0
set worst_side = 0
set shift = 0

* 25 mV steps from 0.1 V to VDD-0.1 V with ATEST at each rail
foreach side 0 1
  alterparam atest=$side
  reset
  setplot const
  let gm = vector($points)
  let vos = vector($points)
  let level = vector($points)
  set k = 0
  while $k < $points
    let cm = 0.1 + $k*0.025
    set level = "$&cm"
    alter vcm dc = $level
    op
    let offset = v(out) - v(inp)
    set offset = "$&offset"
    ac lin 1 10 10
    let g = abs(real(i(vsx2) + i(vsy2))/real(v(inp) - v(inn)))
    set g = "$&g"
    echo "atest $side cm $level: gm $g S, offset $offset V"
    setplot const
    let gm[$k] = $g
    let vos[$k] = $offset
    let level[$k] = $level
    let next = $k + 1
    set k = "$&next"
  end
  setplot const
  let mid = gm[$middle]
  let deviation = 100*abs(gm/mid - 1)
  let dev_side = vecmax(deviation)
  let shift_side = 1e3*(vecmax(vos) - vecmin(vos))
  echo "atest_$side: dev_pct $&dev_side, mid $&mid S, offset shift $&shift_side mV"
  if dev_side gt $worst
    set worst = "$&dev_side"
    set worst_side = $side
  end
  if shift_side gt $shift
    set shift = "$&shift_side"
  end
  if $side = 0
    let mid_us = 1e6*mid
    let low_us = 1e6*vecmin(gm)
    let high_us = 1e6*vecmax(gm)
    set mid_us = "$&mid_us"
    set low_us = "$&low_us"
    set high_us = "$&high_us"
    set dev_vss = "$&dev_side"
  else
    set dev_vdd = "$&dev_side"
  end
end

echo "dev_pct = $worst"
echo "dev_atest_vss_pct = $dev_vss"
echo "dev_atest_vdd_pct = $dev_vdd"
echo "mid_us = $mid_us"
echo "min_us = $low_us"
echo "max_us = $high_us"
echo "offset_shift_mv = $shift"
.endc
.end
