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
* arrive, then a sweep from 0.1 V to VDD-0.1 V on the VSTEER route (from
* 32 us) and back down on the VTAIL route (from 100 us), until test mode is
* left at 172 us
VIN INS 0 pwl(0 {vdd/2+0.05} 34u {vdd/2+0.05} 38u 0.1 98u {vdd-0.1} 106u {vdd-0.1}
+ 166u 0.1 170u {vdd/2+0.05})
RINP INS INP 1k

* serial frames: written by scripts/serial_frames.py, do not edit by hand
VCSN CSNS 0 pwl(
+ 0n {vdd} 26000n {vdd} 26002n 0 27850n 0 27852n {vdd} 29000n {vdd}
+ 29002n 0 30950n 0 30952n {vdd} 32000n {vdd} 32002n 0 33850n 0
+ 33852n {vdd} 100000n {vdd} 100002n 0 101850n 0 101852n {vdd} 172000n {vdd}
+ 172002n 0 173850n 0 173852n {vdd}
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
+ 33702n 0 33750n 0 33752n {vdd} 33800n {vdd} 33802n 0 100050n 0
+ 100052n {vdd} 100100n {vdd} 100102n 0 100150n 0 100152n {vdd} 100200n {vdd}
+ 100202n 0 100250n 0 100252n {vdd} 100300n {vdd} 100302n 0 100350n 0
+ 100352n {vdd} 100400n {vdd} 100402n 0 100450n 0 100452n {vdd} 100500n {vdd}
+ 100502n 0 100550n 0 100552n {vdd} 100600n {vdd} 100602n 0 100650n 0
+ 100652n {vdd} 100700n {vdd} 100702n 0 100750n 0 100752n {vdd} 100800n {vdd}
+ 100802n 0 100850n 0 100852n {vdd} 100900n {vdd} 100902n 0 100950n 0
+ 100952n {vdd} 101000n {vdd} 101002n 0 101050n 0 101052n {vdd} 101100n {vdd}
+ 101102n 0 101150n 0 101152n {vdd} 101200n {vdd} 101202n 0 101250n 0
+ 101252n {vdd} 101300n {vdd} 101302n 0 101350n 0 101352n {vdd} 101400n {vdd}
+ 101402n 0 101450n 0 101452n {vdd} 101500n {vdd} 101502n 0 101550n 0
+ 101552n {vdd} 101600n {vdd} 101602n 0 101650n 0 101652n {vdd} 101700n {vdd}
+ 101702n 0 101750n 0 101752n {vdd} 101800n {vdd} 101802n 0 172050n 0
+ 172052n {vdd} 172100n {vdd} 172102n 0 172150n 0 172152n {vdd} 172200n {vdd}
+ 172202n 0 172250n 0 172252n {vdd} 172300n {vdd} 172302n 0 172350n 0
+ 172352n {vdd} 172400n {vdd} 172402n 0 172450n 0 172452n {vdd} 172500n {vdd}
+ 172502n 0 172550n 0 172552n {vdd} 172600n {vdd} 172602n 0 172650n 0
+ 172652n {vdd} 172700n {vdd} 172702n 0 172750n 0 172752n {vdd} 172800n {vdd}
+ 172802n 0 172850n 0 172852n {vdd} 172900n {vdd} 172902n 0 172950n 0
+ 172952n {vdd} 173000n {vdd} 173002n 0 173050n 0 173052n {vdd} 173100n {vdd}
+ 173102n 0 173150n 0 173152n {vdd} 173200n {vdd} 173202n 0 173250n 0
+ 173252n {vdd} 173300n {vdd} 173302n 0 173350n 0 173352n {vdd} 173400n {vdd}
+ 173402n 0 173450n 0 173452n {vdd} 173500n {vdd} 173502n 0 173550n 0
+ 173552n {vdd} 173600n {vdd} 173602n 0 173650n 0 173652n {vdd} 173700n {vdd}
+ 173702n 0 173750n 0 173752n {vdd} 173800n {vdd} 173802n 0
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
+ 33407n 0 33705n 0 33707n {vdd} 33850n {vdd} 33852n 0 100005n 0
+ 100007n {vdd} 100105n {vdd} 100107n 0 100205n 0 100207n {vdd} 100305n {vdd}
+ 100307n 0 100605n 0 100607n {vdd} 100805n {vdd} 100807n 0 100905n 0
+ 100907n {vdd} 101005n {vdd} 101007n 0 101105n 0 101107n {vdd} 101405n {vdd}
+ 101407n 0 101605n 0 101607n {vdd} 101705n {vdd} 101707n 0 172005n 0
+ 172007n {vdd} 172105n {vdd} 172107n 0 172205n 0 172207n {vdd} 172305n {vdd}
+ 172307n 0 172605n 0 172607n {vdd} 172805n {vdd} 172807n 0 172905n 0
+ 172907n {vdd} 173005n {vdd} 173007n 0 173105n 0 173107n {vdd} 173405n {vdd}
+ 173407n 0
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
tran 20n 185u 0 50n

* invalid frames, at gain 8
meas tran out_before avg v(out) from=23u to=25.9u
meas tran out_invalid avg v(out) from=31.1u to=31.9u
meas tran ref_before avg v(vref) from=23u to=25.9u
meas tran in_before avg v(inp) from=23u to=25.9u
let untouched = 1e3*abs(out_invalid - out_before)
let gain_before = (out_before - ref_before)/(in_before - ref_before)

* test mode: gain 1 over both sweeps
let follow = abs(v(out) - v(inp))
meas tran follow_steer max follow from=40u to=96u
meas tran follow_tail max follow from=108u to=164u
let follow_worst = 1e3*max(follow_steer, follow_tail)

* ATEST against the routed node
let steer_gap = abs(v(atest) - v(xdut.vsteer))
let tail_gap = abs(v(atest) - v(xdut.vtail))
meas tran trace_steer max steer_gap from=40u to=96u
meas tran trace_tail max tail_gap from=108u to=164u
let trace_worst = 1e3*max(trace_steer, trace_tail)

* steering transition seen on ATEST
meas tran steer_high max v(atest) from=40u to=96u
meas tran steer_low min v(atest) from=40u to=96u
meas tran tail_high max v(atest) from=108u to=164u
meas tran tail_low min v(atest) from=108u to=164u
let steer_swing = 1e3*(steer_high - steer_low)
let tail_swing = 1e3*(tail_high - tail_low)
let swing_least = min(steer_swing, tail_swing)

* test mode left at 172 us: gain 8 again
meas tran out_after avg v(out) from=181u to=184.9u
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
