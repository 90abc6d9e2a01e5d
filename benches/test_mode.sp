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

* input: 50 mV above VREF while the invalid frames arrive, then a sweep from
* 0.1 V to VDD-0.1 V on the VSTEER route and back down on the VTAIL route
VIN INS 0 pwl(0 {vdd/2+0.05} 55u {vdd/2+0.05} 60u 0.1 260u {vdd-0.1} 280u {vdd-0.1}
+ 480u 0.1 485u {vdd/2+0.05})
RINP INS INP 1k

* serial frames: written by scripts/serial_frames.py, do not edit by hand
VCSN CSNS 0 pwl(
+ 0n {vdd} 30000n {vdd} 30002n 0 31850n 0 31852n {vdd} 34000n {vdd}
+ 34002n 0 35750n 0 35752n {vdd} 38000n {vdd} 38002n 0 39950n 0
+ 39952n {vdd} 42000n {vdd} 42002n 0 43850n 0 43852n {vdd} 50000n {vdd}
+ 50002n 0 51850n 0 51852n {vdd} 270000n {vdd} 270002n 0 271850n 0
+ 271852n {vdd} 490000n {vdd} 490002n 0 491850n 0 491852n {vdd}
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
+ 35652n {vdd} 35700n {vdd} 35702n 0 38050n 0 38052n {vdd} 38100n {vdd}
+ 38102n 0 38150n 0 38152n {vdd} 38200n {vdd} 38202n 0 38250n 0
+ 38252n {vdd} 38300n {vdd} 38302n 0 38350n 0 38352n {vdd} 38400n {vdd}
+ 38402n 0 38450n 0 38452n {vdd} 38500n {vdd} 38502n 0 38550n 0
+ 38552n {vdd} 38600n {vdd} 38602n 0 38650n 0 38652n {vdd} 38700n {vdd}
+ 38702n 0 38750n 0 38752n {vdd} 38800n {vdd} 38802n 0 38850n 0
+ 38852n {vdd} 38900n {vdd} 38902n 0 38950n 0 38952n {vdd} 39000n {vdd}
+ 39002n 0 39050n 0 39052n {vdd} 39100n {vdd} 39102n 0 39150n 0
+ 39152n {vdd} 39200n {vdd} 39202n 0 39250n 0 39252n {vdd} 39300n {vdd}
+ 39302n 0 39350n 0 39352n {vdd} 39400n {vdd} 39402n 0 39450n 0
+ 39452n {vdd} 39500n {vdd} 39502n 0 39550n 0 39552n {vdd} 39600n {vdd}
+ 39602n 0 39650n 0 39652n {vdd} 39700n {vdd} 39702n 0 39750n 0
+ 39752n {vdd} 39800n {vdd} 39802n 0 39850n 0 39852n {vdd} 39900n {vdd}
+ 39902n 0 42050n 0 42052n {vdd} 42100n {vdd} 42102n 0 42150n 0
+ 42152n {vdd} 42200n {vdd} 42202n 0 42250n 0 42252n {vdd} 42300n {vdd}
+ 42302n 0 42350n 0 42352n {vdd} 42400n {vdd} 42402n 0 42450n 0
+ 42452n {vdd} 42500n {vdd} 42502n 0 42550n 0 42552n {vdd} 42600n {vdd}
+ 42602n 0 42650n 0 42652n {vdd} 42700n {vdd} 42702n 0 42750n 0
+ 42752n {vdd} 42800n {vdd} 42802n 0 42850n 0 42852n {vdd} 42900n {vdd}
+ 42902n 0 42950n 0 42952n {vdd} 43000n {vdd} 43002n 0 43050n 0
+ 43052n {vdd} 43100n {vdd} 43102n 0 43150n 0 43152n {vdd} 43200n {vdd}
+ 43202n 0 43250n 0 43252n {vdd} 43300n {vdd} 43302n 0 43350n 0
+ 43352n {vdd} 43400n {vdd} 43402n 0 43450n 0 43452n {vdd} 43500n {vdd}
+ 43502n 0 43550n 0 43552n {vdd} 43600n {vdd} 43602n 0 43650n 0
+ 43652n {vdd} 43700n {vdd} 43702n 0 43750n 0 43752n {vdd} 43800n {vdd}
+ 43802n 0 50050n 0 50052n {vdd} 50100n {vdd} 50102n 0 50150n 0
+ 50152n {vdd} 50200n {vdd} 50202n 0 50250n 0 50252n {vdd} 50300n {vdd}
+ 50302n 0 50350n 0 50352n {vdd} 50400n {vdd} 50402n 0 50450n 0
+ 50452n {vdd} 50500n {vdd} 50502n 0 50550n 0 50552n {vdd} 50600n {vdd}
+ 50602n 0 50650n 0 50652n {vdd} 50700n {vdd} 50702n 0 50750n 0
+ 50752n {vdd} 50800n {vdd} 50802n 0 50850n 0 50852n {vdd} 50900n {vdd}
+ 50902n 0 50950n 0 50952n {vdd} 51000n {vdd} 51002n 0 51050n 0
+ 51052n {vdd} 51100n {vdd} 51102n 0 51150n 0 51152n {vdd} 51200n {vdd}
+ 51202n 0 51250n 0 51252n {vdd} 51300n {vdd} 51302n 0 51350n 0
+ 51352n {vdd} 51400n {vdd} 51402n 0 51450n 0 51452n {vdd} 51500n {vdd}
+ 51502n 0 51550n 0 51552n {vdd} 51600n {vdd} 51602n 0 51650n 0
+ 51652n {vdd} 51700n {vdd} 51702n 0 51750n 0 51752n {vdd} 51800n {vdd}
+ 51802n 0 270050n 0 270052n {vdd} 270100n {vdd} 270102n 0 270150n 0
+ 270152n {vdd} 270200n {vdd} 270202n 0 270250n 0 270252n {vdd} 270300n {vdd}
+ 270302n 0 270350n 0 270352n {vdd} 270400n {vdd} 270402n 0 270450n 0
+ 270452n {vdd} 270500n {vdd} 270502n 0 270550n 0 270552n {vdd} 270600n {vdd}
+ 270602n 0 270650n 0 270652n {vdd} 270700n {vdd} 270702n 0 270750n 0
+ 270752n {vdd} 270800n {vdd} 270802n 0 270850n 0 270852n {vdd} 270900n {vdd}
+ 270902n 0 270950n 0 270952n {vdd} 271000n {vdd} 271002n 0 271050n 0
+ 271052n {vdd} 271100n {vdd} 271102n 0 271150n 0 271152n {vdd} 271200n {vdd}
+ 271202n 0 271250n 0 271252n {vdd} 271300n {vdd} 271302n 0 271350n 0
+ 271352n {vdd} 271400n {vdd} 271402n 0 271450n 0 271452n {vdd} 271500n {vdd}
+ 271502n 0 271550n 0 271552n {vdd} 271600n {vdd} 271602n 0 271650n 0
+ 271652n {vdd} 271700n {vdd} 271702n 0 271750n 0 271752n {vdd} 271800n {vdd}
+ 271802n 0 490050n 0 490052n {vdd} 490100n {vdd} 490102n 0 490150n 0
+ 490152n {vdd} 490200n {vdd} 490202n 0 490250n 0 490252n {vdd} 490300n {vdd}
+ 490302n 0 490350n 0 490352n {vdd} 490400n {vdd} 490402n 0 490450n 0
+ 490452n {vdd} 490500n {vdd} 490502n 0 490550n 0 490552n {vdd} 490600n {vdd}
+ 490602n 0 490650n 0 490652n {vdd} 490700n {vdd} 490702n 0 490750n 0
+ 490752n {vdd} 490800n {vdd} 490802n 0 490850n 0 490852n {vdd} 490900n {vdd}
+ 490902n 0 490950n 0 490952n {vdd} 491000n {vdd} 491002n 0 491050n 0
+ 491052n {vdd} 491100n {vdd} 491102n 0 491150n 0 491152n {vdd} 491200n {vdd}
+ 491202n 0 491250n 0 491252n {vdd} 491300n {vdd} 491302n 0 491350n 0
+ 491352n {vdd} 491400n {vdd} 491402n 0 491450n 0 491452n {vdd} 491500n {vdd}
+ 491502n 0 491550n 0 491552n {vdd} 491600n {vdd} 491602n 0 491650n 0
+ 491652n {vdd} 491700n {vdd} 491702n 0 491750n 0 491752n {vdd} 491800n {vdd}
+ 491802n 0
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
+ 35407n 0 38005n 0 38007n {vdd} 38105n {vdd} 38107n 0 38205n 0
+ 38207n {vdd} 38305n {vdd} 38307n 0 38605n 0 38607n {vdd} 38805n {vdd}
+ 38807n 0 38905n 0 38907n {vdd} 39005n {vdd} 39007n 0 39105n 0
+ 39107n {vdd} 39405n {vdd} 39407n 0 39705n 0 39707n {vdd} 39805n {vdd}
+ 39807n 0 42005n 0 42007n {vdd} 42105n {vdd} 42107n 0 42205n 0
+ 42207n {vdd} 42305n {vdd} 42307n 0 42605n 0 42607n {vdd} 42805n {vdd}
+ 42807n 0 42905n 0 42907n {vdd} 43005n {vdd} 43007n 0 43105n 0
+ 43107n {vdd} 43405n {vdd} 43407n 0 43605n 0 43607n {vdd} 43850n {vdd}
+ 43852n 0 50005n 0 50007n {vdd} 50105n {vdd} 50107n 0 50205n 0
+ 50207n {vdd} 50305n {vdd} 50307n 0 50605n 0 50607n {vdd} 50805n {vdd}
+ 50807n 0 50905n 0 50907n {vdd} 51005n {vdd} 51007n 0 51105n 0
+ 51107n {vdd} 51405n {vdd} 51407n 0 51705n 0 51707n {vdd} 51850n {vdd}
+ 51852n 0 270005n 0 270007n {vdd} 270105n {vdd} 270107n 0 270205n 0
+ 270207n {vdd} 270305n {vdd} 270307n 0 270605n 0 270607n {vdd} 270805n {vdd}
+ 270807n 0 270905n 0 270907n {vdd} 271005n {vdd} 271007n 0 271105n 0
+ 271107n {vdd} 271405n {vdd} 271407n 0 271605n 0 271607n {vdd} 271705n {vdd}
+ 271707n 0 490005n 0 490007n {vdd} 490105n {vdd} 490107n 0 490205n 0
+ 490207n {vdd} 490305n {vdd} 490307n 0 490605n 0 490607n {vdd} 490805n {vdd}
+ 490807n 0 490905n 0 490907n {vdd} 491005n {vdd} 491007n 0 491105n 0
+ 491107n {vdd} 491405n {vdd} 491407n 0
+ )
RSDI SDIS SDI 100
* end of serial frames

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
save v(out) v(inp) v(vref) v(atest) v(xdut.vsteer) v(xdut.vtail)
tran 20n 510u 0 50n

* invalid frames from 30 us to 44 us, at gain 8
meas tran out_before avg v(out) from=27u to=29.9u
meas tran out_invalid avg v(out) from=47u to=49.9u
meas tran ref_before avg v(vref) from=27u to=29.9u
meas tran in_before avg v(inp) from=27u to=29.9u
let untouched = 1e3*abs(out_invalid - out_before)
let gain_before = (out_before - ref_before)/(in_before - ref_before)

* test mode: gain 1 over both sweeps
let follow = abs(v(out) - v(inp))
meas tran follow_steer max follow from=62u to=258u
meas tran follow_tail max follow from=282u to=478u
let follow_worst = 1e3*max(follow_steer, follow_tail)

* ATEST against the routed node
let steer_gap = abs(v(atest) - v(xdut.vsteer))
let tail_gap = abs(v(atest) - v(xdut.vtail))
meas tran trace_steer max steer_gap from=62u to=258u
meas tran trace_tail max tail_gap from=282u to=478u
let trace_worst = 1e3*max(trace_steer, trace_tail)

* steering transition seen on ATEST
meas tran steer_high max v(atest) from=62u to=258u
meas tran steer_low min v(atest) from=62u to=258u
meas tran tail_high max v(atest) from=282u to=478u
meas tran tail_low min v(atest) from=282u to=478u
let steer_swing = 1e3*(steer_high - steer_low)
let tail_swing = 1e3*(tail_high - tail_low)

* test mode left at 490 us: gain 8 again
meas tran out_after avg v(out) from=505u to=509.9u
let exit_shift = 1e3*abs(out_after - out_before)

echo "gain before the frames: $&gain_before"
echo "untouched_out_mv = $&untouched"
echo "follow_err_mv = $&follow_worst"
echo "trace_err_mv = $&trace_worst"
echo "steer_swing_mv = $&steer_swing"
echo "tail_swing_mv = $&tail_swing"
echo "exit_shift_mv = $&exit_shift"
.endc
.end
