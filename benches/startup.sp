* startup: bias, loop and output settling after fast and slow supply ramps

.include spice/amprailgain.spice

.param ramp=1u

* supply ramp, reset released 1 us after it
VDD VDD 0 pwl(0 0 {ramp} {vdd})
VRST RSTS 0 pwl(0 0 {ramp+1u} 0 {ramp+1.01u} {vdd})
RRST RSTS RSTN 100

VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 {vdd/2 + 0.05}
RINP INS INP 1k
RG1 G1 0 100
RG0 G0 0 100
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
let worst = 0

* settled: output within 1 mV, bias and integrator within 1 % of their last values
foreach r 1u 100u
  alterparam ramp=$r
  reset
  let tstop = $r + 150u
  tran 20n $&tstop 0 50n
  let last = length(time) - 1
  let out_err = abs(v(out) - v(out)[last]) - 1m
  let bias_err = abs(v(xdut.xamp.vbn) - v(xdut.xamp.vbn)[last]) - 0.01*v(xdut.xamp.vbn)[last]
  let loop_err = abs(v(xdut.xamp.xcore.int) - v(xdut.xamp.xcore.int)[last]) - 0.01*v(xdut.xamp.xcore.int)[last]
  let outside = (out_err gt 0) + (bias_err gt 0) + (loop_err gt 0)
  let late = time * (outside gt 0)
  let settle = (vecmax(late) - $r)*1e6
  if settle lt 0
    let settle = 0
  end
  if settle gt worst
    let worst = settle
  end
  echo "settle_after_$r = $&settle"
end
echo "settle_us = $&worst"
.endc
.end
