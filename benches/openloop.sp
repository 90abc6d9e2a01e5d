* openloop: DC gain into 10 kOhm with the output held at VREF
.include spice/amp.spice

* supplies, reference and input
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS VREF dc 0 ac 1
RINP INS INP 1k

* DC servo: the loop is closed at DC, and at 10 Hz INN is held at VREF
LSERVO OUT INN 1e12
CSERVO INN VREF 1

Xamp VDD 0 INP INN OUT VSTEER VTAIL amp
RLOAD OUT VREF 10k
CLOAD OUT 0 10p

.control
set num_threads=1
op
let iop = 1e6*@m.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id]
let ion = 1e6*@m.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
let vout = v(out) - v(vref)
echo "output_pmos_ua = $&iop"
echo "output_nmos_ua = $&ion"
echo "out_from_vref_mv = $&vout"

ac dec 10 10 100meg
let a = v(out)/(v(inp) - v(inn))
let adb = db(a)
meas ac gain_db find adb at=10
meas ac open_ugf when adb=0 fall=1
let ugf_khz = open_ugf/1e3
echo "open_ugf_khz = $&ugf_khz"
.endc
.end
