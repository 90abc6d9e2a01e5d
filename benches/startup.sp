* startup: bias, loop and output settling after fast and slow supply ramps

.include spice/amprailgain.spice

.param ramp=1u

* supply ramp, reset released 1 us after it
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VRST RSTS 0 pwl(0 0 {ramp+1u} 0 {ramp+1.01u} {vdd})
RRST RSTS RSTN 100

VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 {vdd/2 + 0.05}
RINP INS INP 1k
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
set worst = 0

* Settled means VBN within 1 % and the supply current within 2 % of their
* final values, and OUT within 2 mV of INP (a follower, so a dead bias that
* has stopped drifting is not settled), each held there to the end.
foreach r 1u 100u
  alterparam ramp=$r
  reset
  let tstop = $r + 150u
  * only the nodes measured are kept
  save v(xdut.xamp.vbn) i(vdd) v(out) v(inp)
  tran 20n $&tstop 0 50n
  let last = length(time) - 1
  let vbn = v(xdut.xamp.vbn)
  let idd = -i(vdd)
  let vout = v(out) - v(inp)

  * Final values are averages over the last 5 us: the last time point alone
  * can carry a step artifact of a few percent in the supply current.
  let tail_from = $&tstop - 5u
  meas tran vbn_final avg vbn from=$&tail_from to=$&tstop
  meas tran idd_final avg idd from=$&tail_from to=$&tstop
  let bias_out = abs(vbn - vbn_final) gt 0.01*vbn_final
  let supply_out = abs(idd - idd_final) gt 0.02*idd_final
  let out_out = abs(vout) gt 2m
  let late = time*((bias_out + supply_out + out_out) gt 0)
  let settle = (vecmax(late) - $r)*1e6
  if settle lt 0
    let settle = 0
  end
  set settle = "$&settle"
  if $settle > $worst
    set worst = $settle
  end
  let vbn_end = vbn_final
  set vbn_end = "$&vbn_end"
  echo "ramp $r: settled after $settle us"
end

* Start-up current once running, from the operating point at full supply.
* That point must be the state the ramps end in, or the figure is not printed.
op
let vbn_op = v(xdut.xamp.vbn)
let leak = 1e9*abs(@m.xdut.xamp.xbias.xmsu3.msky130_fd_pr__nfet_01v8_lvt[id])
let iref = 1e6*@m.xdut.xamp.xbias.xmb1.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*leak/(1e3*iref)
if abs(vbn_op - $vbn_end) gt 0.005*$vbn_end
  echo "FAIL: the operating point (VBN $&vbn_op V) is not the state after the ramp (VBN $vbn_end V), so no start-up current is printed"
else
  echo "startup_leak_na = $&leak"
  echo "startup_leak_pct = $&share"
end
echo "settle_us = $worst"
echo "iref_ua = $&iref"
.endc
.end
