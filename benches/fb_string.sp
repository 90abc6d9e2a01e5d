fb_string gate resistance, tap ratios and string resistance

* supplies and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref vref_source 0 {vdd/2}
Rref vref_source VREF 100

* OUT runs from 0.1 V to VDD-0.1 V as sweep goes from 0 to 1
Vsweep sweep 0 0
Bout out_source 0 V = 0.1 + V(sweep)*({vdd} - 0.2)
Vsense out_source OUT 0

* gain select, one line high at a time
Vsel0 sel0_source 0 0
Vsel1 sel1_source 0 0
Vsel2 sel2_source 0 0
Vsel3 sel3_source 0 0
Rsel0 sel0_source GSEL0 100
Rsel1 sel1_source GSEL1 100
Rsel2 sel2_source GSEL2 100
Rsel3 sel3_source GSEL3 100

* AC probe into INN for gate resistance and INN load
Itest 0 INN dc 0 ac 1

Xdut OUT VREF INN GSEL3 GSEL2 GSEL1 GSEL0 VDD VSS fb_string

.control
set num_threads=1
set noaskquit

* Results are kept in variables, because a vector made by let belongs to
* the current plot and is gone after the next analysis. Each vector gets
* -1 before it is computed, so a failed step shows up in the checks.
op
let supply = v(vdd)
set vdd_value = $&supply
set points = 101
set last = 100
set failed = 0

set sources = ( vsel0 vsel1 vsel2 vsel3 )
set taps = ( out xdut.tap4 xdut.tap2 xdut.tap1 )
set ideal = ( 1 0.5 0.25 0.125 )
set gains = ( 1 2 4 8 )

set ron_max = 0
set ron_worst_out = 0
set ratio_err = 0
set rstring = 0
set cinn = 0
set idd = 0

foreach index 1 2 3 4
  alter $sources[$index] dc = $vdd_value

  * tap ratio, string resistance and supply leakage, INN unloaded
  dc vsweep 0 1 0.01
  let err_low = -1
  let err_high = -1
  let deviation = -1
  let leak = -1
  let r_mean = -1
  if length(v(inn)) < $points
    echo "Error: ratio sweep stopped early at gain $gains[$index]"
    set failed = 1
  else
    let ratio_low = (v(inn)[0] - v(vref)[0]) / (v(out)[0] - v(vref)[0])
    let ratio_high = (v(inn)[$last] - v(vref)[$last]) / (v(out)[$last] - v(vref)[$last])
    let err_low = abs(ratio_low / $ideal[$index] - 1) * 100
    let err_high = abs(ratio_high / $ideal[$index] - 1) * 100
    let deviation = (ratio_high / $ideal[$index] - 1) * 100
    let leak = vecmax(abs(i(vdd))) * 1e9
    let r_low = (v(out)[0] - v(vref)[0]) / i(vsense)[0]
    let r_high = (v(out)[$last] - v(vref)[$last]) / i(vsense)[$last]
    let r_mean = (r_low + r_high) / 2000
  end
  if err_low < 0
    echo "Error: no tap ratio at gain $gains[$index]"
    set failed = 1
  end
  if err_high < 0
    echo "Error: no tap ratio at gain $gains[$index]"
    set failed = 1
  end
  if leak < 0
    echo "Error: no supply current at gain $gains[$index]"
    set failed = 1
  end
  if r_mean <= 0
    echo "Error: no string resistance at gain $gains[$index]"
    set failed = 1
  end
  if $failed = 0
    let worst = max($idd, leak)
    set idd = $&worst
    if $index = 1
      set rstring = $&r_mean
    else
      let worst = max($ratio_err, max(err_low, err_high))
      set ratio_err = $&worst
      echo "ratio_dev_g$gains[$index]_pct = $&deviation"
    end
  end

  * gate resistance over the whole OUT range, small signal at each point
  * We read it from a 1 Hz AC run at every OUT step rather than from a DC
  * test current, because a drop of a few mV sits inside reltol and read
  * 2 % low at ss_cold.
  set gate_max = 0
  set gate_min = 1e12
  set gate_worst_out = 0
  set step = 0
  while $step < $points
    let level = $step / $last
    set level_value = $&level
    alter vsweep dc = $level_value
    ac lin 1 1 1
    let ron = -1
    let ron = real(v(inn) - v($taps[$index]))
    if length(ron) > 1
      let ron = -1
    end
    let out_level = 0.1 + $level_value * ($vdd_value - 0.2)
    if ron > $gate_max
      set gate_max = $&ron
      set gate_worst_out = $&out_level
    end
    if ron < $gate_min
      set gate_min = $&ron
    end
    destroy $curplot
    let next = $step + 1
    set step = $&next
  end
  if $gate_min <= 0
    echo "Error: no gate resistance at gain $gains[$index]"
    set failed = 1
  else
    echo "ron_g$gains[$index]_ohm = $gate_max"
    if $gate_max > $ron_max
      set ron_max = $gate_max
      set ron_worst_out = $gate_worst_out
    end
  end

  * INN load with the gate on, OUT at VREF
  alter vsweep dc = 0.5
  ac lin 1 100k 100k
  let gate_cinn = -1
  let gate_cinn = imag(1 / v(inn)) / (2 * pi * 100k) * 1e15
  if gate_cinn <= 0
    echo "Error: no INN load at gain $gains[$index]"
    set failed = 1
  else
    let worst = max($cinn, gate_cinn)
    set cinn = $&worst
  end
  alter vsweep dc = 0

  alter $sources[$index] dc = 0
end

if $failed > 0
  echo "Error: fb_string bench failed, no figures printed"
  quit 1
end

echo "ron_max_ohm = $ron_max"
echo "ron_worst_out_v = $ron_worst_out"
echo "ratio_err_pct = $ratio_err"
echo "rstring_kohm = $rstring"
echo "cinn_ff = $cinn"
echo "idd_na = $idd"
.endc

.end
