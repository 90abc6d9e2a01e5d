* test_settle: ATEST settling after a route is selected with ATEST at VSS, each route at either end of common mode

.include spice/amprailgain.spice

* One amplifier, run four times: each route is selected once with INP held
* at 0.1 V, where the N pair starves, and once at VDD-0.1 V, where the P pair
* does. Every run starts from VDD at 0 V, so ATEST is at VSS when the route
* is selected, as after power-up (the pin is open in normal operation). The
* load is the test_mode bench's: 10 kOhm to VREF and 10 pF on OUT, VREF from
* VDD/2 through 100 Ohm, INP through 1 kOhm and 100 pF on ATEST. Gain 8 is
* asked for throughout.

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VG1 G1S 0 pwl(0 0 10u {vdd})
VG0 G0S 0 pwl(0 0 10u {vdd})
RG1 G1S G1 100
RG2 G2 0 100
RG0 G0S G0 100

* INP: 1 kOhm to one level, 1 TOhm to the other (swapped between runs)
VINL INLS 0 0.1
VINH INHS 0 pwl(0 0 10u {vdd-0.1})
RINL INLS INP 1k
RINH INHS INP 1T

* one frame at 30 us, CSN rising at 31.852 us: route 01 (VSTEER) on SDI,
* route 10 (VTAIL) on SDI_TAIL; SDIP takes one of them (swapped between runs)
* serial frames: written by scripts/serial_frames.py, do not edit by hand
VCSN CSNS 0 pwl(
+ 0n {vdd} 30000n {vdd} 30002n 0 31850n 0 31852n {vdd}
+ )
RCSN CSNS CSN 100
VSCK SCKS 0 pwl(
+ 0n 0 30050n 0 30052n {vdd} 30100n {vdd} 30102n 0 30150n 0
+ 30152n {vdd} 30200n {vdd} 30202n 0 30250n 0 30252n {vdd} 30300n {vdd}
+ 30302n 0 30350n 0 30352n {vdd} 30400n {vdd} 30402n 0 30450n 0
+ 30452n {vdd} 30500n {vdd} 30502n 0 30550n 0 30552n {vdd} 30600n {vdd}
+ 30602n 0 30650n 0 30652n {vdd} 30700n {vdd} 30702n 0 30750n 0
+ 30752n {vdd} 30800n {vdd} 30802n 0 30850n 0 30852n {vdd} 30900n {vdd}
+ 30902n 0 30950n 0 30952n {vdd} 31000n {vdd} 31002n 0 31050n 0
+ 31052n {vdd} 31100n {vdd} 31102n 0 31150n 0 31152n {vdd} 31200n {vdd}
+ 31202n 0 31250n 0 31252n {vdd} 31300n {vdd} 31302n 0 31350n 0
+ 31352n {vdd} 31400n {vdd} 31402n 0 31450n 0 31452n {vdd} 31500n {vdd}
+ 31502n 0 31550n 0 31552n {vdd} 31600n {vdd} 31602n 0 31650n 0
+ 31652n {vdd} 31700n {vdd} 31702n 0 31750n 0 31752n {vdd} 31800n {vdd}
+ 31802n 0
+ )
RSCK SCKS SCK 100
VSDI SDIS 0 pwl(
+ 0n 0 30005n 0 30007n {vdd} 30105n {vdd} 30107n 0 30205n 0
+ 30207n {vdd} 30305n {vdd} 30307n 0 30605n 0 30607n {vdd} 30805n {vdd}
+ 30807n 0 30905n 0 30907n {vdd} 31005n {vdd} 31007n 0 31105n 0
+ 31107n {vdd} 31405n {vdd} 31407n 0 31705n 0 31707n {vdd} 31850n {vdd}
+ 31852n 0
+ )
RSDI SDIS SDI 100
VSDI_TAIL SDI_TAILS 0 pwl(
+ 0n 0 30005n 0 30007n {vdd} 30105n {vdd} 30107n 0 30205n 0
+ 30207n {vdd} 30305n {vdd} 30307n 0 30605n 0 30607n {vdd} 30805n {vdd}
+ 30807n 0 30905n 0 30907n {vdd} 31005n {vdd} 31007n 0 31105n 0
+ 31107n {vdd} 31405n {vdd} 31407n 0 31605n 0 31607n {vdd} 31705n {vdd}
+ 31707n 0
+ )
RSDI_TAIL SDI_TAILS SDI_TAIL 100
* end of serial frames
RSS SDI SDIP 1
RST SDI_TAIL SDIP 1T

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDIP RSTN ATEST G2 amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

* As in the test_mode bench, where the clocks run (doc/failure_clock_edges.md).
* The frame's edges, at most 50 ns apart, keep the simulator's step within
* 50 ns while it is sent, so the maximum step is 1 us here and not the
* test_mode bench's 50 ns: the frame is the only clocked stretch of each run,
* and after it the simulator's error control sets the step.
.option trtol=1

.control
set num_threads=1
save v(atest) v(xdut.vsteer) v(xdut.vtail)

* Time from CSN rising until ATEST stays within 5 mV of its value over the
* last 2 us of the run, the drift of that value over the run's last 10 us,
* which shows it settled, and ATEST from its node over the last 2 us, which
* shows the route that was asked for.

* VSTEER route, INP at 0.1 V
tran 20n 160u 0 1u
meas tran held avg v(atest) from=158u to=160u
meas tran earlier avg v(atest) from=148u to=150u
meas tran node avg v(xdut.vsteer) from=158u to=160u
let dev = abs(v(atest) - held)
meas tran settled when dev=5m cross=LAST from=31.852u to=160u
let settle_us = 1e6*(settled - 31.852u)
let drift_mv = 1e3*abs(held - earlier)
let trace_mv = 1e3*abs(held - node)
echo "steer_low_settle_us = $&settle_us"

* VSTEER route, INP at VDD-0.1 V
alter rinl = 1e12
alter rinh = 1e3
tran 20n 160u 0 1u
meas tran held avg v(atest) from=158u to=160u
meas tran earlier avg v(atest) from=148u to=150u
meas tran node avg v(xdut.vsteer) from=158u to=160u
let dev = abs(v(atest) - held)
meas tran settled when dev=5m cross=LAST from=31.852u to=160u
let settle_us = 1e6*(settled - 31.852u)
let drift_mv = 1e3*abs(held - earlier)
let trace_mv = 1e3*abs(held - node)
echo "steer_high_settle_us = $&settle_us"

* VTAIL route, INP at VDD-0.1 V
alter rss = 1e12
alter rst = 1
tran 20n 160u 0 1u
meas tran held avg v(atest) from=158u to=160u
meas tran earlier avg v(atest) from=148u to=150u
meas tran node avg v(xdut.vtail) from=158u to=160u
let dev = abs(v(atest) - held)
meas tran settled when dev=5m cross=LAST from=31.852u to=160u
let settle_us = 1e6*(settled - 31.852u)
let drift_mv = 1e3*abs(held - earlier)
let trace_mv = 1e3*abs(held - node)
echo "tail_high_settle_us = $&settle_us"

* VTAIL route, INP at 0.1 V
alter rinl = 1e3
alter rinh = 1e12
tran 20n 160u 0 1u
meas tran held avg v(atest) from=158u to=160u
meas tran earlier avg v(atest) from=148u to=150u
meas tran node avg v(xdut.vtail) from=158u to=160u
let dev = abs(v(atest) - held)
meas tran settled when dev=5m cross=LAST from=31.852u to=160u
let settle_us = 1e6*(settled - 31.852u)
let drift_mv = 1e3*abs(held - earlier)
let trace_mv = 1e3*abs(held - node)
echo "tail_low_settle_us = $&settle_us"

let settle_worst = max(max(tran1.settle_us, tran2.settle_us), max(tran3.settle_us, tran4.settle_us))
let drift_worst = max(max(tran1.drift_mv, tran2.drift_mv), max(tran3.drift_mv, tran4.drift_mv))
let trace_worst = max(max(tran1.trace_mv, tran2.trace_mv), max(tran3.trace_mv, tran4.trace_mv))
echo "settle_worst_us = $&settle_worst"
echo "drift_worst_mv = $&drift_worst"
echo "trace_worst_mv = $&trace_worst"
.endc
.end
