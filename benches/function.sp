* function: whole amplifier from power-up, gains 1 to 8 through the gain decode, over the output range

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* reference and input: at each gain the input asks OUT for 0.1 V, 0.3 V,
* VREF, VDD-0.3 V and VDD-0.1 V for 8 us each, 40 us a gain from 30 us,
* reckoned from VREFS; the current through RVREF moves the VREF pin, so at
* gains 2 to 8 OUT stops short of the ends (0.163 V and 1.635 V at gain 8
* at tt), as signoff/pending says,
* then a 0.1 V to VREF step at gain 1 from 200 us
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 pwl(0 {vdd/2}
+ 30u {vdd/2}
+ 30.01u {vdd/2+(0.1-vdd/2)/1}
+ 38u {vdd/2+(0.1-vdd/2)/1}
+ 38.01u {vdd/2+(0.3-vdd/2)/1}
+ 46u {vdd/2+(0.3-vdd/2)/1}
+ 46.01u {vdd/2}
+ 54u {vdd/2}
+ 54.01u {vdd/2+(vdd-0.3-vdd/2)/1}
+ 62u {vdd/2+(vdd-0.3-vdd/2)/1}
+ 62.01u {vdd/2+(vdd-0.1-vdd/2)/1}
+ 70u {vdd/2+(vdd-0.1-vdd/2)/1}
+ 70.01u {vdd/2+(0.1-vdd/2)/2}
+ 78u {vdd/2+(0.1-vdd/2)/2}
+ 78.01u {vdd/2+(0.3-vdd/2)/2}
+ 86u {vdd/2+(0.3-vdd/2)/2}
+ 86.01u {vdd/2}
+ 94u {vdd/2}
+ 94.01u {vdd/2+(vdd-0.3-vdd/2)/2}
+ 102u {vdd/2+(vdd-0.3-vdd/2)/2}
+ 102.01u {vdd/2+(vdd-0.1-vdd/2)/2}
+ 110u {vdd/2+(vdd-0.1-vdd/2)/2}
+ 110.01u {vdd/2+(0.1-vdd/2)/4}
+ 118u {vdd/2+(0.1-vdd/2)/4}
+ 118.01u {vdd/2+(0.3-vdd/2)/4}
+ 126u {vdd/2+(0.3-vdd/2)/4}
+ 126.01u {vdd/2}
+ 134u {vdd/2}
+ 134.01u {vdd/2+(vdd-0.3-vdd/2)/4}
+ 142u {vdd/2+(vdd-0.3-vdd/2)/4}
+ 142.01u {vdd/2+(vdd-0.1-vdd/2)/4}
+ 150u {vdd/2+(vdd-0.1-vdd/2)/4}
+ 150.01u {vdd/2+(0.1-vdd/2)/8}
+ 158u {vdd/2+(0.1-vdd/2)/8}
+ 158.01u {vdd/2+(0.3-vdd/2)/8}
+ 166u {vdd/2+(0.3-vdd/2)/8}
+ 166.01u {vdd/2}
+ 174u {vdd/2}
+ 174.01u {vdd/2+(vdd-0.3-vdd/2)/8}
+ 182u {vdd/2+(vdd-0.3-vdd/2)/8}
+ 182.01u {vdd/2+(vdd-0.1-vdd/2)/8}
+ 190u {vdd/2+(vdd-0.1-vdd/2)/8}
+ 190.01u 0.1
+ 200u 0.1
+ 200.01u {vdd/2})
RINP INS INP 1k

* gain code G1 G0: 00 01 10 11, then 00 for the step
VG1 G1S 0 pwl(0 0 110u 0 110.01u {vdd} 190u {vdd} 190.01u 0)
VG0 G0S 0 pwl(0 0 70u 0 70.01u {vdd} 110u {vdd} 110.01u 0 150u 0 150.01u {vdd} 190u {vdd} 190.01u 0)
RG1 G1S G1 100
RG2 G2 0 100
RG0 G0S G0 100

* serial port idle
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
* only the nodes measured are kept
save v(out) v(vref) v(inp)
tran 20n 215u 0 50n

* gain of each output segment, at the pins, from the last 2 us of each level
let vo = v(out) - v(vref)
let vi = v(inp) - v(vref)
set worst = 0
set worst_at = none
set start = 30
foreach g 1 2 4 8
  foreach k 0 1 2 3 4
    let t2 = ($start + 8*$k + 8)*1e-6
    let t1 = t2 - 2e-6
    meas tran out_level avg vo from=$&t1 to=$&t2
    meas tran in_level avg vi from=$&t1 to=$&t2
    if $k > 0
      let segment = (out_level - out_last)/(in_level - in_last)
      let error_pct = 100*abs(segment/$g - 1)
      echo "gain $g segment $k: measured $&segment, error $&error_pct %"
      if error_pct > $worst
        set worst = "$&error_pct"
        set worst_at = "gain $g segment $k"
      end
    end
    let out_last = out_level
    let in_last = in_level
    unlet out_level in_level
  end
  let next = $start + 40
  set start = "$&next"
end

* large step at gain 1: overshoot past the settled level
meas tran step_peak max v(out) from=200u to=215u
meas tran step_final avg v(out) from=213u to=215u
let overshoot = 1e3*(step_peak - step_final)
echo "worst segment: $worst_at"
echo "gain_err_pct = $worst"
echo "step_overshoot_mv = $&overshoot"
.endc
.end
