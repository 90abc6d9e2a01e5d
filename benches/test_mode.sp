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
RG0 G0S G0 100

* input: 50 mV above VREF while a wrong key (30 us) and a 19-bit frame (34 us)
* arrive, then a sweep from 0.1 V to VDD-0.1 V on the VSTEER route (from
* 40 us) and back down on the VTAIL route (from 155 us), until test mode is
* left at 275 us
VIN INS 0 pwl(0 {vdd/2+0.05} 45u {vdd/2+0.05} 50u 0.1 150u {vdd-0.1} 165u {vdd-0.1}
+ 265u 0.1 270u {vdd/2+0.05})
RINP INS INP 1k

* serial frames: written by scripts/serial_frames.py, do not edit by hand
VCSN CSNS 0 pwl(
+ 0n {vdd} 30000n {vdd} 30002n 0 31850n 0 31852n {vdd} 34000n {vdd}
+ 34002n 0 35950n 0 35952n {vdd} 40000n {vdd} 40002n 0 41850n 0
+ 41852n {vdd} 155000n {vdd} 155002n 0 156850n 0 156852n {vdd} 275000n {vdd}
+ 275002n 0 276850n 0 276852n {vdd}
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
+ 31802n 0 34050n 0 34052n {vdd} 34100n {vdd} 34102n 0 34150n 0
+ 34152n {vdd} 34200n {vdd} 34202n 0 34250n 0 34252n {vdd} 34300n {vdd}
+ 34302n 0 34350n 0 34352n {vdd} 34400n {vdd} 34402n 0 34450n 0
+ 34452n {vdd} 34500n {vdd} 34502n 0 34550n 0 34552n {vdd} 34600n {vdd}
+ 34602n 0 34650n 0 34652n {vdd} 34700n {vdd} 34702n 0 34750n 0
+ 34752n {vdd} 34800n {vdd} 34802n 0 34850n 0 34852n {vdd} 34900n {vdd}
+ 34902n 0 34950n 0 34952n {vdd} 35000n {vdd} 35002n 0 35050n 0
+ 35052n {vdd} 35100n {vdd} 35102n 0 35150n 0 35152n {vdd} 35200n {vdd}
+ 35202n 0 35250n 0 35252n {vdd} 35300n {vdd} 35302n 0 35350n 0
+ 35352n {vdd} 35400n {vdd} 35402n 0 35450n 0 35452n {vdd} 35500n {vdd}
+ 35502n 0 35550n 0 35552n {vdd} 35600n {vdd} 35602n 0 35650n 0
+ 35652n {vdd} 35700n {vdd} 35702n 0 35750n 0 35752n {vdd} 35800n {vdd}
+ 35802n 0 35850n 0 35852n {vdd} 35900n {vdd} 35902n 0 40050n 0
+ 40052n {vdd} 40100n {vdd} 40102n 0 40150n 0 40152n {vdd} 40200n {vdd}
+ 40202n 0 40250n 0 40252n {vdd} 40300n {vdd} 40302n 0 40350n 0
+ 40352n {vdd} 40400n {vdd} 40402n 0 40450n 0 40452n {vdd} 40500n {vdd}
+ 40502n 0 40550n 0 40552n {vdd} 40600n {vdd} 40602n 0 40650n 0
+ 40652n {vdd} 40700n {vdd} 40702n 0 40750n 0 40752n {vdd} 40800n {vdd}
+ 40802n 0 40850n 0 40852n {vdd} 40900n {vdd} 40902n 0 40950n 0
+ 40952n {vdd} 41000n {vdd} 41002n 0 41050n 0 41052n {vdd} 41100n {vdd}
+ 41102n 0 41150n 0 41152n {vdd} 41200n {vdd} 41202n 0 41250n 0
+ 41252n {vdd} 41300n {vdd} 41302n 0 41350n 0 41352n {vdd} 41400n {vdd}
+ 41402n 0 41450n 0 41452n {vdd} 41500n {vdd} 41502n 0 41550n 0
+ 41552n {vdd} 41600n {vdd} 41602n 0 41650n 0 41652n {vdd} 41700n {vdd}
+ 41702n 0 41750n 0 41752n {vdd} 41800n {vdd} 41802n 0 155050n 0
+ 155052n {vdd} 155100n {vdd} 155102n 0 155150n 0 155152n {vdd} 155200n {vdd}
+ 155202n 0 155250n 0 155252n {vdd} 155300n {vdd} 155302n 0 155350n 0
+ 155352n {vdd} 155400n {vdd} 155402n 0 155450n 0 155452n {vdd} 155500n {vdd}
+ 155502n 0 155550n 0 155552n {vdd} 155600n {vdd} 155602n 0 155650n 0
+ 155652n {vdd} 155700n {vdd} 155702n 0 155750n 0 155752n {vdd} 155800n {vdd}
+ 155802n 0 155850n 0 155852n {vdd} 155900n {vdd} 155902n 0 155950n 0
+ 155952n {vdd} 156000n {vdd} 156002n 0 156050n 0 156052n {vdd} 156100n {vdd}
+ 156102n 0 156150n 0 156152n {vdd} 156200n {vdd} 156202n 0 156250n 0
+ 156252n {vdd} 156300n {vdd} 156302n 0 156350n 0 156352n {vdd} 156400n {vdd}
+ 156402n 0 156450n 0 156452n {vdd} 156500n {vdd} 156502n 0 156550n 0
+ 156552n {vdd} 156600n {vdd} 156602n 0 156650n 0 156652n {vdd} 156700n {vdd}
+ 156702n 0 156750n 0 156752n {vdd} 156800n {vdd} 156802n 0 275050n 0
+ 275052n {vdd} 275100n {vdd} 275102n 0 275150n 0 275152n {vdd} 275200n {vdd}
+ 275202n 0 275250n 0 275252n {vdd} 275300n {vdd} 275302n 0 275350n 0
+ 275352n {vdd} 275400n {vdd} 275402n 0 275450n 0 275452n {vdd} 275500n {vdd}
+ 275502n 0 275550n 0 275552n {vdd} 275600n {vdd} 275602n 0 275650n 0
+ 275652n {vdd} 275700n {vdd} 275702n 0 275750n 0 275752n {vdd} 275800n {vdd}
+ 275802n 0 275850n 0 275852n {vdd} 275900n {vdd} 275902n 0 275950n 0
+ 275952n {vdd} 276000n {vdd} 276002n 0 276050n 0 276052n {vdd} 276100n {vdd}
+ 276102n 0 276150n 0 276152n {vdd} 276200n {vdd} 276202n 0 276250n 0
+ 276252n {vdd} 276300n {vdd} 276302n 0 276350n 0 276352n {vdd} 276400n {vdd}
+ 276402n 0 276450n 0 276452n {vdd} 276500n {vdd} 276502n 0 276550n 0
+ 276552n {vdd} 276600n {vdd} 276602n 0 276650n 0 276652n {vdd} 276700n {vdd}
+ 276702n 0 276750n 0 276752n {vdd} 276800n {vdd} 276802n 0
+ )
RSCK SCKS SCK 100
VSDI SDIS 0 pwl(
+ 0n 0 30005n 0 30007n {vdd} 30105n {vdd} 30107n 0 30205n 0
+ 30207n {vdd} 30305n {vdd} 30307n 0 30605n 0 30607n {vdd} 30805n {vdd}
+ 30807n 0 30905n 0 30907n {vdd} 31005n {vdd} 31007n 0 31105n 0
+ 31107n {vdd} 31405n {vdd} 31407n 0 31505n 0 31507n {vdd} 31605n {vdd}
+ 31607n 0 31705n 0 31707n {vdd} 31850n {vdd} 31852n 0 34005n 0
+ 34007n {vdd} 34105n {vdd} 34107n 0 34205n 0 34207n {vdd} 34305n {vdd}
+ 34307n 0 34605n 0 34607n {vdd} 34805n {vdd} 34807n 0 34905n 0
+ 34907n {vdd} 35005n {vdd} 35007n 0 35105n 0 35107n {vdd} 35405n {vdd}
+ 35407n 0 35705n 0 35707n {vdd} 35805n {vdd} 35807n 0 40005n 0
+ 40007n {vdd} 40105n {vdd} 40107n 0 40205n 0 40207n {vdd} 40305n {vdd}
+ 40307n 0 40605n 0 40607n {vdd} 40805n {vdd} 40807n 0 40905n 0
+ 40907n {vdd} 41005n {vdd} 41007n 0 41105n 0 41107n {vdd} 41405n {vdd}
+ 41407n 0 41705n 0 41707n {vdd} 41850n {vdd} 41852n 0 155005n 0
+ 155007n {vdd} 155105n {vdd} 155107n 0 155205n 0 155207n {vdd} 155305n {vdd}
+ 155307n 0 155605n 0 155607n {vdd} 155805n {vdd} 155807n 0 155905n 0
+ 155907n {vdd} 156005n {vdd} 156007n 0 156105n 0 156107n {vdd} 156405n {vdd}
+ 156407n 0 156605n 0 156607n {vdd} 156705n {vdd} 156707n 0 275005n 0
+ 275007n {vdd} 275105n {vdd} 275107n 0 275205n 0 275207n {vdd} 275305n {vdd}
+ 275307n 0 275605n 0 275607n {vdd} 275805n {vdd} 275807n 0 275905n 0
+ 275907n {vdd} 276005n {vdd} 276007n 0 276105n 0 276107n {vdd} 276405n {vdd}
+ 276407n 0
+ )
RSDI SDIS SDI 100
* end of serial frames

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST amprailgain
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
tran 20n 295u 0 50n

* invalid frames, at gain 8
meas tran out_before avg v(out) from=27u to=29.9u
meas tran out_invalid avg v(out) from=37u to=39.9u
meas tran ref_before avg v(vref) from=27u to=29.9u
meas tran in_before avg v(inp) from=27u to=29.9u
let untouched = 1e3*abs(out_invalid - out_before)
let gain_before = (out_before - ref_before)/(in_before - ref_before)

* test mode: gain 1 over both sweeps
let follow = abs(v(out) - v(inp))
meas tran follow_steer max follow from=52u to=148u
meas tran follow_tail max follow from=167u to=263u
let follow_worst = 1e3*max(follow_steer, follow_tail)

* ATEST against the routed node
let steer_gap = abs(v(atest) - v(xdut.vsteer))
let tail_gap = abs(v(atest) - v(xdut.vtail))
meas tran trace_steer max steer_gap from=52u to=148u
meas tran trace_tail max tail_gap from=167u to=263u
let trace_worst = 1e3*max(trace_steer, trace_tail)

* steering transition seen on ATEST
meas tran steer_high max v(atest) from=52u to=148u
meas tran steer_low min v(atest) from=52u to=148u
meas tran tail_high max v(atest) from=167u to=263u
meas tran tail_low min v(atest) from=167u to=263u
let steer_swing = 1e3*(steer_high - steer_low)
let tail_swing = 1e3*(tail_high - tail_low)
let swing_least = min(steer_swing, tail_swing)

* test mode left at 275 us: gain 8 again
meas tran out_after avg v(out) from=290u to=294.9u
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
echo "exit_shift_mv = $&exit_shift"
.endc
.end
