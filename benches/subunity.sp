subunity ratio of RF to RIN, bypass and VREF gate resistance, INP current

* supplies and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref vref_source 0 {vdd/2}
Rref vref_source VREF 100

* INP runs from 0.1 V to VDD-0.1 V as sweep goes from 0 to 1
Vsweep sweep 0 0
Binp inp_source 0 V = 0.1 + V(sweep)*({vdd} - 0.2)
Vinp_sense inp_source inp_feed 0
Rinp inp_feed INP 1k

* INN where the loop holds it: VREF in the second range (range = 1),
* INP plus an offset in the first (range = 0)
Vrange range 0 1
Voffset offset 0 0.005
Binn inn_source 0 V = V(range)*{vdd/2} + (1 - V(range))*(V(INP) + V(offset))
Vinn_sense inn_source INN 0

* OUT at the ideal gain in the second range, at a fixed level in the first
Vgain gain 0 0.5
Vlevel level 0 0.1
Bout out_source 0 V = V(range)*({vdd/2} - V(gain)*(V(INP) - {vdd/2})) + (1 - V(range))*V(level)
Vout_sense out_source OUT 0

* control lines through 1 kOhm, as from the decoder's outputs
Vbyp byp_source 0 0
Vrfen rfen_source 0 0
Vsel0 sel0_source 0 0
Vsel1 sel1_source 0 0
Vsel2 sel2_source 0 0
Vsel3 sel3_source 0 0
Rbyp byp_source BYP 1k
Rrfen rfen_source RFEN 1k
Rsel0 sel0_source RSEL0 1k
Rsel1 sel1_source RSEL1 1k
Rsel2 sel2_source RSEL2 1k
Rsel3 sel3_source RSEL3 1k

* AC probe into INA for the bypass and VREF gate resistance
Itest 0 INA dc 0 ac 1

Xdut INP VREF INA INN OUT BYP RFEN RSEL3 RSEL2 RSEL1 RSEL0 VDD VSS subunity

.control
set num_threads=1
set noaskquit
save v(vdd) v(inp) v(ina) v(vref) v(out) vinp_sense#branch vinn_sense#branch vout_sense#branch

* Results are kept in variables, because a vector made by let belongs to the
* current plot. Each vector starts at -1, so a step that fails is caught.
op
let supply = v(vdd)
set vdd_value = $&supply
set failed = 0
set points = 41
set mid = 20
set last = 40

* second range: ratio of the RF path to the RIN path with INN at VREF
* Each ratio is a chord from INP = VREF, the sweep's middle point, so a
* constant leakage into INN counts as offset and not as gain.
alter vrange dc = 1
alter vbyp dc = 0
alter vrfen dc = $vdd_value
set sources = ( vsel0 vsel1 vsel2 vsel3 )
set ideal = ( 0.5 0.25 0.125 0.0625 )
set gains = ( 2 4 8 16 )
set ratio_err = 0
set rin_half = 0
set rf_path = 0
foreach index 1 2 3 4
  alter $sources[$index] dc = $vdd_value
  alter vgain dc = $ideal[$index]
  dc vsweep 0 1 0.025
  let err_low = -1
  let err_high = -1
  let deviation = 0
  if length(v(inp)) < $points
    echo "FAIL ratio sweep stopped early at 1/$gains[$index]"
    set failed = 1
  else
    let i_rf = vout_sense#branch
    let i_rin = -vinn_sense#branch - vout_sense#branch
    let d_in = v(inp) - v(inp)[$mid]
    let d_rin = i_rin - i_rin[$mid]
    let d_out = v(out) - v(out)[$mid]
    let d_rf = i_rf - i_rf[$mid]
    let low_ratio = (d_rin[0,19] / d_in[0,19]) / (d_rf[0,19] / d_out[0,19])
    let high_ratio = (d_rin[21,40] / d_in[21,40]) / (d_rf[21,40] / d_out[21,40])
    let err_low = vecmax(abs(low_ratio / $ideal[$index] - 1)) * 100
    let err_high = vecmax(abs(high_ratio / $ideal[$index] - 1)) * 100
    let deviation = (high_ratio[19] / $ideal[$index] - 1) * 100
    if $index = 1
      let input_low = d_in[0] / (vinp_sense#branch[0] - vinp_sense#branch[$mid]) / 1000
      let input_high = d_in[$last] / (vinp_sense#branch[$last] - vinp_sense#branch[$mid]) / 1000
      let input_min = min(input_low, input_high)
      set rin_half = $&input_min
      let path = d_out[$last] / d_rf[$last] / 1000
      set rf_path = $&path
    end
  end
  if err_low < 0
    echo "FAIL no ratio below VREF at 1/$gains[$index]"
    set failed = 1
  end
  if err_high < 0
    echo "FAIL no ratio above VREF at 1/$gains[$index]"
    set failed = 1
  end
  if $failed = 0
    let worst = max(err_low, err_high)
    echo "ratio_err_g$gains[$index]_pct = $&worst"
    echo "ratio_dev_g$gains[$index]_pct = $&deviation"
    let worst = max($ratio_err, worst)
    set ratio_err = $&worst
  end
  destroy $curplot
  alter $sources[$index] dc = 0
end

* VREF gate, second range with INA at VREF, INP at both ends and VREF
alter vsel0 dc = $vdd_value
alter vgain dc = 0.5
set vref_gate = 0
foreach level 0 0.5 1
  alter vsweep dc = $level
  ac lin 1 1 1
  let ron = -1
  let ron = real(v(ina) - v(vref))
  if length(ron) > 1
    let ron = -1
  end
  if ron <= 0
    echo "FAIL no VREF gate resistance at sweep $level"
    set failed = 1
  else
    let worst = max($vref_gate, ron)
    set vref_gate = $&worst
  end
  destroy $curplot
end
alter vsel0 dc = 0
alter vrfen dc = 0

* first range: bypass resistance, small signal at each INP step
* A 1 Hz AC run reads the drop of the bypass, which a DC test current would
* leave inside the solver's tolerance.
alter vrange dc = 0
alter vbyp dc = $vdd_value
set bypass = 0
set bypass_worst_inp = 0
set bypass_min = 1e12
set step = 0
while $step < $points
  let level = $step / $last
  set level_value = $&level
  alter vsweep dc = $level_value
  ac lin 1 1 1
  let ron = -1
  let ron = real(v(ina) - v(inp))
  if length(ron) > 1
    let ron = -1
  end
  let inp_level = 0.1 + $level_value * ($vdd_value - 0.2)
  if ron > $bypass
    set bypass = $&ron
    set bypass_worst_inp = $&inp_level
  end
  if ron < $bypass_min
    set bypass_min = $&ron
  end
  destroy $curplot
  let next = $step + 1
  set step = $&next
end
if $bypass_min <= 0
  echo "FAIL no bypass resistance"
  set failed = 1
end

* first range: INP current with INN a few mV either side of INP and OUT at
* either end, and the current that the open gates put into INN
set inp_leak = -1
set inn_leak = -1
foreach offset_value 0.005 -0.005
  foreach out_end 0 1
    alter voffset dc = $offset_value
    let out_level = 0.1 + $out_end * ($vdd_value - 0.2)
    alter vlevel dc = $&out_level
    dc vsweep 0 1 0.025
    if length(v(inp)) < $points
      echo "FAIL leakage sweep stopped early"
      set failed = 1
    else
      let worst = max($inp_leak, vecmax(abs(vinp_sense#branch)) * 1e9)
      set inp_leak = $&worst
      let worst = max($inn_leak, vecmax(abs(vinn_sense#branch)) * 1e9)
      set inn_leak = $&worst
    end
    destroy $curplot
  end
end
if $inp_leak < 0
  echo "FAIL no INP current"
  set failed = 1
end

if $failed > 0
  echo "FAIL subunity bench, no summary figures printed"
else
  echo "ratio_err_pct = $ratio_err"
  echo "rin_half_kohm = $rin_half"
  echo "rf_path_kohm = $rf_path"
  echo "vref_gate_ohm = $vref_gate"
  echo "bypass_ohm = $bypass"
  echo "bypass_worst_inp_v = $bypass_worst_inp"
  echo "inp_leak_na = $inp_leak"
  echo "inn_leak_na = $inn_leak"
end
.endc

.end
