* gm: total input transconductance of the core over common mode
.include spice/core.spice

.param vd=1m

* supplies and inputs
VDD VDD 0 {vdd}
VCM CM 0 {vdd/2}
ED DP CM VD 0 0.5
EDN DN CM VD 0 -0.5
VVD VD 0 {vd}
RINP DP INP 1k
RINN DN INN 1k

* summing outputs held where the class-AB stage keeps them
VX2 X2 0 {vdd-0.48}
VY2 Y2 0 0.56

Xcore VDD 0 INP INN X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFP VRNH VRNL VRPH VRPL VSTEER VTAIL core
Xbias VDD 0 VBN VBP VCN VCP VFN VFP VRNH VRNL VRPH VRPL bias

.control
set num_threads=1

* operating point at VREF
op
let half = v(vdd)/2
let cm_top = v(vdd) - 0.1
set half = "$&half"
set cm_top = "$&cm_top"
let iadd_mid = 1e6*@m.xcore.xloop.xmadd.msky130_fd_pr__nfet_01v8_lvt[id]
set iadd_mid = "$&iadd_mid"

* two sweeps with the input difference reversed
dc VCM 0.1 $cm_top 0.025
let iplus = i(vx2) + i(vy2)
alterparam vd=-1m
reset
dc VCM 0.1 $cm_top 0.025
let iminus = i(vx2) + i(vy2)
let gm = abs(dc1.iplus - iminus)/2m
let vos = -(dc1.iplus + iminus)/2/gm

* flatness against the mid-supply value
meas dc gm_mid find gm at=$half
let dev = 100*abs(gm/gm_mid - 1)
let dev_pct = vecmax(dev)
let offset_shift_mv = 1e3*(vecmax(vos) - vecmin(vos))
let mid_us = 1e6*gm_mid
let low_us = 1e6*vecmin(gm)
let high_us = 1e6*vecmax(gm)

echo "dev_pct = $&dev_pct"
echo "mid_us = $&mid_us"
echo "min_us = $&low_us"
echo "max_us = $&high_us"
echo "offset_shift_mv = $&offset_shift_mv"
echo "tail_added_vref_ua = $iadd_mid"
.endc
.end
