* subunity_function: whole amplifier from power-up, INP current in the first range, then gains -1/2 to -1/16 over the whole input range

.include spice/amprailgain.spice

* supply ramp, then reset released
VDD VDD 0 pwl(0 0 10u {vdd})
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RSTN 100

* reference and input
* First range at gain 1 from 30 us: INP at 0.1 V, 0.3 V, VREF, VDD-0.3 V and
* VDD-0.1 V for 12 us each. Second range from 90 us: at each gain INP takes
* the same levels, 12 us for the first and 8 us for the others, 44 us a gain.
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 pwl(0 {vdd/2} 30u {vdd/2}
+ 30.01u 0.1 42u 0.1 42.01u 0.3 54u 0.3 54.01u {vdd/2} 66u {vdd/2}
+ 66.01u {vdd-0.3} 78u {vdd-0.3} 78.01u {vdd-0.1} 90u {vdd-0.1}
+ 90.01u 0.1 102u 0.1 102.01u 0.3 110u 0.3 110.01u {vdd/2} 118u {vdd/2}
+ 118.01u {vdd-0.3} 126u {vdd-0.3} 126.01u {vdd-0.1} 134u {vdd-0.1}
+ 134.01u 0.1 146u 0.1 146.01u 0.3 154u 0.3 154.01u {vdd/2} 162u {vdd/2}
+ 162.01u {vdd-0.3} 170u {vdd-0.3} 170.01u {vdd-0.1} 178u {vdd-0.1}
+ 178.01u 0.1 190u 0.1 190.01u 0.3 198u 0.3 198.01u {vdd/2} 206u {vdd/2}
+ 206.01u {vdd-0.3} 214u {vdd-0.3} 214.01u {vdd-0.1} 222u {vdd-0.1}
+ 222.01u 0.1 234u 0.1 234.01u 0.3 242u 0.3 242.01u {vdd/2} 250u {vdd/2}
+ 250.01u {vdd-0.3} 258u {vdd-0.3} 258.01u {vdd-0.1} 266u {vdd-0.1})
RINP INS INP 1k

* gain code G2 G1 G0: 000 (gain 1), then 100, 101, 110 and 111 (-1/2 to -1/16)
VG2 G2S 0 pwl(0 0 90u 0 90.01u {vdd})
VG1 G1S 0 pwl(0 0 178u 0 178.01u {vdd})
VG0 G0S 0 pwl(0 0 134u 0 134.01u {vdd} 178u {vdd} 178.01u 0 222u 0 222.01u {vdd})
RG2 G2S G2 100
RG1 G1S G1 100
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
save v(out) v(vref) v(inp) i(vin)
tran 20n 266u 0 200n

* INP current in the first range, from the last 2 us of each level
set inp_worst = 0
set inp_worst_at = none
foreach k 0 1 2 3 4
  let t2 = (30 + 12*$k + 12)*1e-6
  let t1 = t2 - 2e-6
  meas tran inp_level avg i(vin) from=$&t1 to=$&t2
  let inp_na = 1e9*abs(inp_level)
  echo "first range, level $k: INP current $&inp_na nA"
  if inp_na > $inp_worst
    set inp_worst = "$&inp_na"
    set inp_worst_at = "level $k"
  end
  unlet inp_level
end

* gain of each input segment, at the pins, from the last 2 us of each level
let vo = v(out) - v(vref)
let vi = v(inp) - v(vref)
set worst = 0
set worst_at = none
set start = 90
set gains = ( 2 4 8 16 )
foreach g $gains
  foreach k 0 1 2 3 4
    let t2 = ($start + 4 + 8*$k + 8)*1e-6
    let t1 = t2 - 2e-6
    meas tran out_level avg vo from=$&t1 to=$&t2
    meas tran in_level avg vi from=$&t1 to=$&t2
    meas tran current_level avg i(vin) from=$&t1 to=$&t2
    if $k > 0
      let segment = (out_level - out_last)/(in_level - in_last)
      let error_pct = 100*abs(-$g*segment - 1)
      echo "gain -1/$g segment $k: measured $&segment, error $&error_pct %"
      if error_pct > $worst
        set worst = "$&error_pct"
        set worst_at = "gain -1/$g segment $k"
      end
    end
    if $g = 2
      if $k = 0
        let in_low = in_level
        let current_low = current_level
      end
      if $k = 4
        let input_resistance = (in_level - in_low)/abs(current_level - current_low)
      end
    end
    let out_last = out_level
    let in_last = in_level
    unlet out_level in_level current_level
  end
  let next = $start + 44
  set start = "$&next"
end

let rin_kohm = input_resistance/1e3
echo "largest INP current in the first range at $inp_worst_at"
echo "worst segment: $worst_at"
echo "inp_current_na = $inp_worst"
echo "gain_err_pct = $worst"
echo "input_resistance_kohm = $&rin_kohm"
.endc
.end
