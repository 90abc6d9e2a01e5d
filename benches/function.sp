* function: whole amplifier from power-up, gains 1 to 8 through the gain decode

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* reference and input: two levels at each gain, 10 us a step from 30 us
.param d1=0.1 d2=0.05 d4=0.025 d8=0.0125
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 pwl(0 {vdd/2}
+ 30u {vdd/2-d1} 40u {vdd/2-d1} 40.01u {vdd/2+d1}
+ 50u {vdd/2+d1} 50.01u {vdd/2-d2} 60u {vdd/2-d2} 60.01u {vdd/2+d2}
+ 70u {vdd/2+d2} 70.01u {vdd/2-d4} 80u {vdd/2-d4} 80.01u {vdd/2+d4}
+ 90u {vdd/2+d4} 90.01u {vdd/2-d8} 100u {vdd/2-d8} 100.01u {vdd/2+d8})
RINP INS INP 1k

* gain code G1 G0: 00 01 10 11, changed with the input
VG1 G1S 0 pwl(0 0 70u 0 70.01u {vdd})
VG0 G0S 0 pwl(0 0 50u 0 50.01u {vdd} 70u {vdd} 70.01u 0 90u 0 90.01u {vdd})
RG1 G1S G1 100
RG0 G0S G0 100

* serial port idle
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
tran 20n 110u 0 50n

* gain at the pins from the last 2 us of each level
let vo = v(out) - v(vref)
let vi = v(inp) - v(vref)
let worst = 0
foreach g 1 2 4 8
  if $g = 1
    let start = 30u
  else
    if $g = 2
      let start = 50u
    else
      if $g = 4
        let start = 70u
      else
        let start = 90u
      end
    end
  end
  let t1 = start + 8u
  let t2 = start + 10u
  let t3 = start + 18u
  let t4 = start + 20u
  meas tran out_low avg vo from=$&t1 to=$&t2
  meas tran out_high avg vo from=$&t3 to=$&t4
  meas tran in_low avg vi from=$&t1 to=$&t2
  meas tran in_high avg vi from=$&t3 to=$&t4
  let gain_meas = (out_high - out_low)/(in_high - in_low)
  let error_pct = 100*abs(gain_meas/$g - 1)
  if error_pct gt worst
    let worst = error_pct
  end
  echo "gain_$g = $&gain_meas"
  echo "gain $g: measured $&gain_meas, error $&error_pct %"
  unlet out_low out_high in_low in_high
end
echo "gain_err_pct = $&worst"
.endc
.end
