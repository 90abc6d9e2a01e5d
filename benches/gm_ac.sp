* gm_ac: the gm bench's reference, small-signal AC at each common-mode level
* The amplifier is a follower at DC only, so X2 and Y2 sit at its own
* operating point, and 1 F to ground shorts them for the AC current, which is
* read in VSX2 and VSY2. Each level costs one operating point, so the gm bench
* itself uses one transient instead; tests/test_gm_method.py compares the two.
.include spice/core.spice
.include build/spice/output_stage.spice
.include build/spice/bias.spice
.include build/spice/testmux.spice

* common-mode step
.param step=0.1
VSTEP STEPN 0 {step}
RSTEP STEPN 0 1meg

VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VCM CMS 0 {vdd/2}
VIN INS CMS dc 0 ac 1
RINP INS INP 1k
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

* test mux off, ATEST held at VSS
Xmux VSTEER VTAIL ATEST TSEL1 TSEL0 VDD 0 testmux
RTS1 TSEL1 0 100
RTS0 TSEL0 0 100
RAT ATEST 0 100

.control
set num_threads=1
op
let step = v(stepn)
let intervals = 2*ceil((v(vdd) - 0.2)/(2*step) - 1e-6)
let pitch = (v(vdd) - 0.2)/intervals
let points = intervals + 1
set pitch = "$&pitch"
set points = "$&points"
set k = 0
while $k < $points
  let cm = 0.1 + $k*$pitch
  set level = "$&cm"
  alter vcm dc = $level
  ac lin 1 10 10
  let g = abs(real(i(vsx2) + i(vsy2))/real(v(inp) - v(inn)))
  echo "atest 0 cm $level: gm $&g S"
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
