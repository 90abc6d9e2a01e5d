* test_mode: key over the serial port, both test routes across common mode, invalid frames at gain 8

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* reference, and gain 8 asked for throughout
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VG1 G1S 0 pwl(0 0 10u {vdd})
VG0 G0S 0 pwl(0 0 10u {vdd})
RG1 G1S G1 100
RG2 G2 0 100
RG0 G0S G0 100

* input: 50 mV above VREF while a wrong key (26 us) and a 19-bit frame (29 us)
* arrive. The VSTEER route is set at 32 us, INP is held at 0.1 V from 38 us
* and swept to VDD-0.1 V from 118 us. The VTAIL route is set at 360 us, INP is
* held at VDD-0.1 V and swept back down to 0.1 V from 442 us. Test mode is
* left at 688 us.
* Each hold lasts 80 us or more after the frame, because selecting a route
* joins the 100 pF on ATEST, charged to the other node's level, to the routed
* node, and the node's small diode or divider takes tens of microseconds to
* pull it back. Each sweep takes 240 us (6.7 mV/us at 1.8 V), because the
* 100 pF slows VTAIL: in runs of this deck at tt before these times were
* chosen, the VTAIL swing read 108 mV at 27 mV/us, 136 mV at 6.7 mV/us and
* 137 mV at 3.3 mV/us. The slowest of these put the last frame at 1168 us,
* where the simulator miscounted it (doc/failure_clock_edges.md).
VIN INS 0 pwl(0 {vdd/2+0.05} 34u {vdd/2+0.05} 38u 0.1 118u 0.1 358u {vdd-0.1}
+ 442u {vdd-0.1} 682u 0.1 686u {vdd/2+0.05})
RINP INS INP 1k

* serial frames: written by scripts/serial_frames.py, do not edit by hand
VCSN CSNS 0 pwl(
+ 0n {vdd} 26000n {vdd} 26002n 0 27850n 0 27852n {vdd} 29000n {vdd}
+ 29002n 0 30950n 0 30952n {vdd} 32000n {vdd} 32002n 0 33850n 0
+ 33852n {vdd} 360000n {vdd} 360002n 0 361850n 0 361852n {vdd} 688000n {vdd}
+ 688002n 0 689850n 0 689852n {vdd}
+ )
RCSN CSNS CSN 100
VSCK SCKS 0 pwl(
+ 0n 0 26050n 0 26052n {vdd} 26100n {vdd} 26102n 0 26150n 0
+ 26152n {vdd} 26200n {vdd} 26202n 0 26250n 0 26252n {vdd} 26300n {vdd}
+ 26302n 0 26350n 0 26352n {vdd} 26400n {vdd} 26402n 0 26450n 0
+ 26452n {vdd} 26500n {vdd} 26502n 0 26550n 0 26552n {vdd} 26600n {vdd}
+ 26602n 0 26650n 0 26652n {vdd} 26700n {vdd} 26702n 0 26750n 0
+ 26752n {vdd} 26800n {vdd} 26802n 0 26850n 0 26852n {vdd} 26900n {vdd}
+ 26902n 0 26950n 0 26952n {vdd} 27000n {vdd} 27002n 0 27050n 0
+ 27052n {vdd} 27100n {vdd} 27102n 0 27150n 0 27152n {vdd} 27200n {vdd}
+ 27202n 0 27250n 0 27252n {vdd} 27300n {vdd} 27302n 0 27350n 0
+ 27352n {vdd} 27400n {vdd} 27402n 0 27450n 0 27452n {vdd} 27500n {vdd}
+ 27502n 0 27550n 0 27552n {vdd} 27600n {vdd} 27602n 0 27650n 0
+ 27652n {vdd} 27700n {vdd} 27702n 0 27750n 0 27752n {vdd} 27800n {vdd}
+ 27802n 0 29050n 0 29052n {vdd} 29100n {vdd} 29102n 0 29150n 0
+ 29152n {vdd} 29200n {vdd} 29202n 0 29250n 0 29252n {vdd} 29300n {vdd}
+ 29302n 0 29350n 0 29352n {vdd} 29400n {vdd} 29402n 0 29450n 0
+ 29452n {vdd} 29500n {vdd} 29502n 0 29550n 0 29552n {vdd} 29600n {vdd}
+ 29602n 0 29650n 0 29652n {vdd} 29700n {vdd} 29702n 0 29750n 0
+ 29752n {vdd} 29800n {vdd} 29802n 0 29850n 0 29852n {vdd} 29900n {vdd}
+ 29902n 0 29950n 0 29952n {vdd} 30000n {vdd} 30002n 0 30050n 0
+ 30052n {vdd} 30100n {vdd} 30102n 0 30150n 0 30152n {vdd} 30200n {vdd}
+ 30202n 0 30250n 0 30252n {vdd} 30300n {vdd} 30302n 0 30350n 0
+ 30352n {vdd} 30400n {vdd} 30402n 0 30450n 0 30452n {vdd} 30500n {vdd}
+ 30502n 0 30550n 0 30552n {vdd} 30600n {vdd} 30602n 0 30650n 0
+ 30652n {vdd} 30700n {vdd} 30702n 0 30750n 0 30752n {vdd} 30800n {vdd}
+ 30802n 0 30850n 0 30852n {vdd} 30900n {vdd} 30902n 0 32050n 0
+ 32052n {vdd} 32100n {vdd} 32102n 0 32150n 0 32152n {vdd} 32200n {vdd}
+ 32202n 0 32250n 0 32252n {vdd} 32300n {vdd} 32302n 0 32350n 0
+ 32352n {vdd} 32400n {vdd} 32402n 0 32450n 0 32452n {vdd} 32500n {vdd}
+ 32502n 0 32550n 0 32552n {vdd} 32600n {vdd} 32602n 0 32650n 0
+ 32652n {vdd} 32700n {vdd} 32702n 0 32750n 0 32752n {vdd} 32800n {vdd}
+ 32802n 0 32850n 0 32852n {vdd} 32900n {vdd} 32902n 0 32950n 0
+ 32952n {vdd} 33000n {vdd} 33002n 0 33050n 0 33052n {vdd} 33100n {vdd}
+ 33102n 0 33150n 0 33152n {vdd} 33200n {vdd} 33202n 0 33250n 0
+ 33252n {vdd} 33300n {vdd} 33302n 0 33350n 0 33352n {vdd} 33400n {vdd}
+ 33402n 0 33450n 0 33452n {vdd} 33500n {vdd} 33502n 0 33550n 0
+ 33552n {vdd} 33600n {vdd} 33602n 0 33650n 0 33652n {vdd} 33700n {vdd}
+ 33702n 0 33750n 0 33752n {vdd} 33800n {vdd} 33802n 0 360050n 0
+ 360052n {vdd} 360100n {vdd} 360102n 0 360150n 0 360152n {vdd} 360200n {vdd}
+ 360202n 0 360250n 0 360252n {vdd} 360300n {vdd} 360302n 0 360350n 0
+ 360352n {vdd} 360400n {vdd} 360402n 0 360450n 0 360452n {vdd} 360500n {vdd}
+ 360502n 0 360550n 0 360552n {vdd} 360600n {vdd} 360602n 0 360650n 0
+ 360652n {vdd} 360700n {vdd} 360702n 0 360750n 0 360752n {vdd} 360800n {vdd}
+ 360802n 0 360850n 0 360852n {vdd} 360900n {vdd} 360902n 0 360950n 0
+ 360952n {vdd} 361000n {vdd} 361002n 0 361050n 0 361052n {vdd} 361100n {vdd}
+ 361102n 0 361150n 0 361152n {vdd} 361200n {vdd} 361202n 0 361250n 0
+ 361252n {vdd} 361300n {vdd} 361302n 0 361350n 0 361352n {vdd} 361400n {vdd}
+ 361402n 0 361450n 0 361452n {vdd} 361500n {vdd} 361502n 0 361550n 0
+ 361552n {vdd} 361600n {vdd} 361602n 0 361650n 0 361652n {vdd} 361700n {vdd}
+ 361702n 0 361750n 0 361752n {vdd} 361800n {vdd} 361802n 0 688050n 0
+ 688052n {vdd} 688100n {vdd} 688102n 0 688150n 0 688152n {vdd} 688200n {vdd}
+ 688202n 0 688250n 0 688252n {vdd} 688300n {vdd} 688302n 0 688350n 0
+ 688352n {vdd} 688400n {vdd} 688402n 0 688450n 0 688452n {vdd} 688500n {vdd}
+ 688502n 0 688550n 0 688552n {vdd} 688600n {vdd} 688602n 0 688650n 0
+ 688652n {vdd} 688700n {vdd} 688702n 0 688750n 0 688752n {vdd} 688800n {vdd}
+ 688802n 0 688850n 0 688852n {vdd} 688900n {vdd} 688902n 0 688950n 0
+ 688952n {vdd} 689000n {vdd} 689002n 0 689050n 0 689052n {vdd} 689100n {vdd}
+ 689102n 0 689150n 0 689152n {vdd} 689200n {vdd} 689202n 0 689250n 0
+ 689252n {vdd} 689300n {vdd} 689302n 0 689350n 0 689352n {vdd} 689400n {vdd}
+ 689402n 0 689450n 0 689452n {vdd} 689500n {vdd} 689502n 0 689550n 0
+ 689552n {vdd} 689600n {vdd} 689602n 0 689650n 0 689652n {vdd} 689700n {vdd}
+ 689702n 0 689750n 0 689752n {vdd} 689800n {vdd} 689802n 0
+ )
RSCK SCKS SCK 100
VSDI SDIS 0 pwl(
+ 0n 0 26005n 0 26007n {vdd} 26105n {vdd} 26107n 0 26205n 0
+ 26207n {vdd} 26305n {vdd} 26307n 0 26605n 0 26607n {vdd} 26805n {vdd}
+ 26807n 0 26905n 0 26907n {vdd} 27005n {vdd} 27007n 0 27105n 0
+ 27107n {vdd} 27405n {vdd} 27407n 0 27505n 0 27507n {vdd} 27605n {vdd}
+ 27607n 0 27705n 0 27707n {vdd} 27850n {vdd} 27852n 0 29005n 0
+ 29007n {vdd} 29105n {vdd} 29107n 0 29205n 0 29207n {vdd} 29305n {vdd}
+ 29307n 0 29605n 0 29607n {vdd} 29805n {vdd} 29807n 0 29905n 0
+ 29907n {vdd} 30005n {vdd} 30007n 0 30105n 0 30107n {vdd} 30405n {vdd}
+ 30407n 0 30705n 0 30707n {vdd} 30805n {vdd} 30807n 0 32005n 0
+ 32007n {vdd} 32105n {vdd} 32107n 0 32205n 0 32207n {vdd} 32305n {vdd}
+ 32307n 0 32605n 0 32607n {vdd} 32805n {vdd} 32807n 0 32905n 0
+ 32907n {vdd} 33005n {vdd} 33007n 0 33105n 0 33107n {vdd} 33405n {vdd}
+ 33407n 0 33705n 0 33707n {vdd} 33850n {vdd} 33852n 0 360005n 0
+ 360007n {vdd} 360105n {vdd} 360107n 0 360205n 0 360207n {vdd} 360305n {vdd}
+ 360307n 0 360605n 0 360607n {vdd} 360805n {vdd} 360807n 0 360905n 0
+ 360907n {vdd} 361005n {vdd} 361007n 0 361105n 0 361107n {vdd} 361405n {vdd}
+ 361407n 0 361605n 0 361607n {vdd} 361705n {vdd} 361707n 0 688005n 0
+ 688007n {vdd} 688105n {vdd} 688107n 0 688205n 0 688207n {vdd} 688305n {vdd}
+ 688307n 0 688605n 0 688607n {vdd} 688805n {vdd} 688807n 0 688905n 0
+ 688907n {vdd} 689005n {vdd} 689007n 0 689105n 0 689107n {vdd} 689405n {vdd}
+ 689407n 0
+ )
RSDI SDIS SDI 100
* end of serial frames

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2 amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

* With the default truncation-error tolerance the kit's flip-flops resolve
* wrongly across the simulator's long steps at ff_hot (the bit counter lost
* counts), so it is tightened here, where the clocks run.
.option trtol=1

.control
set num_threads=1
save v(out) v(inp) v(vref) v(atest) v(xdut.vsteer) v(xdut.vtail)
tran 20n 701u 0 50n

* invalid frames, at gain 8
meas tran out_before avg v(out) from=23u to=25.9u
meas tran out_invalid avg v(out) from=31.1u to=31.9u
meas tran ref_before avg v(vref) from=23u to=25.9u
meas tran in_before avg v(inp) from=23u to=25.9u
let untouched = 1e3*abs(out_invalid - out_before)
let gain_before = (out_before - ref_before)/(in_before - ref_before)

* settling of ATEST after each route's frame (CSN rises at 33.852 us and
* 361.852 us), against its value over the last 2 us of the hold, and the
* drift over the hold's last 10 us, which shows that value is settled
meas tran steer_held avg v(atest) from=116u to=118u
meas tran steer_earlier avg v(atest) from=106u to=108u
let steer_dev = abs(v(atest) - steer_held)
meas tran steer_in when steer_dev=5m cross=LAST from=33.852u to=118u
let steer_settle_us = 1e6*(steer_in - 33.852u)
let steer_drift_mv = 1e3*abs(steer_held - steer_earlier)
meas tran tail_held avg v(atest) from=440u to=442u
meas tran tail_earlier avg v(atest) from=430u to=432u
let tail_dev = abs(v(atest) - tail_held)
meas tran tail_in when tail_dev=5m cross=LAST from=361.852u to=442u
let tail_settle_us = 1e6*(tail_in - 361.852u)
let tail_drift_mv = 1e3*abs(tail_held - tail_earlier)
let settle_worst_us = max(steer_settle_us, tail_settle_us)

* test mode: gain 1 over both sweeps
let follow = abs(v(out) - v(inp))
meas tran follow_steer max follow from=118u to=358u
meas tran follow_tail max follow from=442u to=682u
let follow_worst = 1e3*max(follow_steer, follow_tail)

* ATEST against the routed node
let steer_gap = abs(v(atest) - v(xdut.vsteer))
let tail_gap = abs(v(atest) - v(xdut.vtail))
meas tran trace_steer max steer_gap from=118u to=358u
meas tran trace_tail max tail_gap from=442u to=682u
let trace_worst = 1e3*max(trace_steer, trace_tail)

* steering transition seen on ATEST
meas tran steer_high max v(atest) from=118u to=358u
meas tran steer_low min v(atest) from=118u to=358u
meas tran tail_high max v(atest) from=442u to=682u
meas tran tail_low min v(atest) from=442u to=682u
let steer_swing = 1e3*(steer_high - steer_low)
let tail_swing = 1e3*(tail_high - tail_low)
let swing_least = min(steer_swing, tail_swing)

* test mode left at 688 us: gain 8 again
meas tran out_after avg v(out) from=697u to=700.9u
let exit_shift = 1e3*abs(out_after - out_before)

* trace for the datasheet
set wr_singlescale
set wr_vecnames
wrdata test_mode.dat v(inp) v(atest) v(out)

echo "gain before the frames: $&gain_before"
echo "untouched_out_mv = $&untouched"
echo "follow_err_mv = $&follow_worst"
echo "trace_err_mv = $&trace_worst"
echo "steer_swing_mv = $&steer_swing"
echo "tail_swing_mv = $&tail_swing"
echo "swing_least_mv = $&swing_least"
echo "steer_settle_us = $&steer_settle_us"
echo "tail_settle_us = $&tail_settle_us"
echo "settle_worst_us = $&settle_worst_us"
echo "steer_drift_mv = $&steer_drift_mv"
echo "tail_drift_mv = $&tail_drift_mv"
echo "exit_shift_mv = $&exit_shift"
.endc
.end
