* supply: current of the whole amplifier after power-up, gain 1, over common mode, with and without a resistive load

.include spice/amprailgain.spice

* Two copies of the amplifier see the same supply, reference and input. XR
* drives 10 kOhm to VREF and 10 pF, XC the ADC's 10 pF alone. With no DC
* load the output stage idles at its whole quiescent current at every output
* level, while the resistor lets the class-AB control throttle one device, so
* neither load alone gives the worst case.

* grid: an even number of equal steps no wider than widest, so that 0.1 V,
* VDD/2 and VDD-0.1 V are levels at every supply
.param widest=0.05
.param intervals={2*ceil((vdd - 0.2)/(2*widest) - 1e-6)}
.param pitch={(vdd - 0.2)/intervals}
* INP at VREF until tvref, 0.1 V for tfirst, then one level every tseg,
* each ramped in over tramp and read over the last tavg
.param tvref=50u tfirst=15u tseg=8u tramp=0.5u tavg=2u
.tran 20n {tvref + tfirst + intervals*tseg} 0 250n
* times in microseconds, since a node voltage is solved to about 1 uV
VINTERVALS INTERVALSN 0 {intervals}
RINTERVALS INTERVALSN 0 1meg
VTVREF TVREFN 0 {tvref*1e6}
RTVREF TVREFN 0 1meg
VTFIRST TFIRSTN 0 {tfirst*1e6}
RTFIRST TFIRSTN 0 1meg
VTSEG TSEGN 0 {tseg*1e6}
RTSEG TSEGN 0 1meg
VTAVG TAVGN 0 {tavg*1e6}
RTAVG TAVGN 0 1meg

* supply ramp, then reset released
VDDR VDDR 0 pwl(0 0 10u {vdd})
VDDC VDDC 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
VREFS VREFS 0 {vdd/2}
* braces in a B-source expression are pasted in as text, so each is bracketed
BCM CMS 0 V = ({vdd/2}) + ({0.1 - vdd/2})*min(max(time - ({tvref}), 0)/({tramp}), 1)
+ + ({pitch})*(floor(max(time - ({tvref + tfirst}), 0)/({tseg}))
+ + min((max(time - ({tvref + tfirst}), 0)/({tseg}) - floor(max(time - ({tvref + tfirst}), 0)/({tseg})))*({tseg/tramp}), 1))
VCSN CSNS 0 {vdd}

* 10 kOhm and 10 pF
XR VDDR 0 INPR VREFR OUTR G1R G0R CSNR SCKR SDIR RSTNR ATESTR G2R amprailgain
RRSTR RSTS RSTNR 100
RVREFR VREFS VREFR 100
RINPR CMS INPR 1k
RG1R G1R 0 100
RG2R G2R 0 100
RG0R G0R 0 100
RCSNR CSNS CSNR 100
RSCKR SCKR 0 100
RSDIR SDIR 0 100
RLOADR OUTR VREFR 10k
CLOADR OUTR 0 10p
CTESTR ATESTR 0 100p

* 10 pF alone
XC VDDC 0 INPC VREFC OUTC G1C G0C CSNC SCKC SDIC RSTNC ATESTC G2C amprailgain
RRSTC RSTS RSTNC 100
RVREFC VREFS VREFC 100
RINPC CMS INPC 1k
RG1C G1C 0 100
RG2C G2C 0 100
RG0C G0C 0 100
RCSNC CSNS CSNC 100
RSCKC SCKC 0 100
RSDIC SDIC 0 100
CLOADC OUTC 0 10p
CTESTC ATESTC 0 100p

.control
set num_threads=1
save v(cms) v(outr) v(vrefr) i(vddr) i(vddc) v(intervalsn) v(tvrefn) v(tfirstn) v(tsegn) v(tavgn)
run

let intervals = floor(v(intervalsn)[0] + 0.5)
let tvref = 1e-6*v(tvrefn)[0]
let tfirst = 1e-6*v(tfirstn)[0]
let tseg = 1e-6*v(tsegn)[0]
let tavg = 1e-6*v(tavgn)[0]

* The load's current comes from VDD only while OUT is above VREF, and it is
* the load's, so it is taken off.
let load = (v(outr) - v(vrefr))/10k
let net_r = 1e6*(-i(vddr) - (load + abs(load))/2)
let net_c = -1e6*i(vddc)

let t2 = tvref
let t1 = t2 - tavg
meas tran vref_r avg net_r from=$&t1 to=$&t2
meas tran vref_c avg net_c from=$&t1 to=$&t2
let idd_vref_ua = max(vref_r, vref_c)

let worst_r = 0
let worst_c = 0
let cm_worst_r = 0
let cm_worst_c = 0
let k = 0
while k <= intervals
  let t2 = tvref + tfirst + k*tseg
  let t1 = t2 - tavg
  unlet level_r level_c level_cm
  meas tran level_r avg net_r from=$&t1 to=$&t2
  meas tran level_c avg net_c from=$&t1 to=$&t2
  meas tran level_cm avg v(cms) from=$&t1 to=$&t2
  echo "cm $&level_cm V: $&level_r uA with 10 kOhm and 10 pF, $&level_c uA with 10 pF alone"
  if level_r > worst_r
    let worst_r = level_r
    let cm_worst_r = level_cm
  end
  if level_c > worst_c
    let worst_c = level_c
    let cm_worst_c = level_cm
  end
  let k = k + 1
end

let idd_ua = max(worst_r, worst_c)
echo "idd_vref_ua = $&idd_vref_ua"
echo "idd_load_ua = $&worst_r"
echo "cm_worst_load_v = $&cm_worst_r"
echo "idd_cap_ua = $&worst_c"
echo "cm_worst_cap_v = $&cm_worst_c"
echo "idd_ua = $&idd_ua"
.endc
.end
