* testmux: resistance of each route from VSTEER or VTAIL to ATEST

.param route=0

VDD VDD 0 {vdd}
VST VSTEER 0 {vdd/2}
VTL VTAIL 0 {vdd/2}
VS1 TSEL1S 0 {route==1 ? vdd : 0}
VS0 TSEL0S 0 {route==0 ? vdd : 0}
RS1 TSEL1S TSEL1 100
RS0 TSEL0S TSEL0 100
* 1 uA out of the pin, against about 100 pF of tester
ITEST ATEST 0 1u
CTEST ATEST 0 100p

Xdut VSTEER VTAIL ATEST TSEL1 TSEL0 VDD 0 testmux

.control
set num_threads=1
op
let top = v(vdd) - 0.1
set top = "$&top"

* VSTEER route
alterparam route=0
reset
dc VST 0.1 $top 0.02
let steer = vecmax((v(vsteer) - v(atest))/1u)
set steer = "$&steer"

* VTAIL route
alterparam route=1
reset
dc VTL 0.1 $top 0.02
let tail = vecmax((v(vtail) - v(atest))/1u)
let worst = tail
if $steer gt tail
  let worst = $steer
end

echo "ron_steer_ohm = $steer"
echo "ron_tail_ohm = $&tail"
echo "ron_max_ohm = $&worst"
.endc
.end
