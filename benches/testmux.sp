testmux route resistance and off-state leakage

* supplies
Vdd VDD 0 {vdd}

* VSTEER and VTAIL run from 0.1 V to VDD-0.1 V as their sweeps go from 0 to 1
Vsteer_sweep steer_sweep 0 0.5
Bsteer steer_source 0 V = 0.1 + V(steer_sweep)*({vdd} - 0.2)
Vsteer_sense steer_source VSTEER 0
Vtail_sweep tail_sweep 0 0.5
Btail tail_source 0 V = 0.1 + V(tail_sweep)*({vdd} - 0.2)
Vtail_sense tail_source VTAIL 0

* test select from the logic
Vsel1 sel1_source 0 0
Vsel0 sel0_source 0 0
Rsel1 sel1_source TSEL1 100
Rsel0 sel0_source TSEL0 100

* tester load, rail pull and AC probe
Vpin pin_source 0 0
Rpin pin_source ATEST 100
Cpin ATEST 0 100p
Iprobe 0 ATEST dc 0 ac 1

Xdut VSTEER VTAIL ATEST TSEL1 TSEL0 VDD 0 testmux

.control
set num_threads=1
set noaskquit

* Results are kept in variables, because every analysis starts from
* destroy all. A step that fails leaves its variable at -1, and the
* checks below turn that into an Error line.
op
let supply = v(vdd)
set vdd_value = $&supply
set failed = 0

set selects = ( vsel0 vsel1 )
set sweeps = ( vsteer_sweep vtail_sweep )
set senses = ( vsteer_sense vtail_sense )
set nodes = ( vsteer vtail )
set names = ( VSTEER VTAIL )

* route resistance, pin released
* Each point is a 1 Hz AC run with 1 A into ATEST, since a DC test current
* small enough for the tester's load drops only a few mV, inside reltol.
alter rpin = 1e12
set ron_points = 81
set ron_last = 80
set ron_max = 0
set ron_worst_v = 0
set steer_ron = -1
set tail_ron = -1

foreach route 1 2
  alter $selects[$route] dc = $vdd_value
  set route_max = -1
  set route_min = 1e12
  set route_worst_v = 0
  set step = 0
  while $step < $ron_points
    let level = $step / $ron_last
    set level_value = $&level
    alter $sweeps[$route] dc = $level_value
    destroy all
    ac lin 1 1 1
    let ron = -1
    let ron = real(v(atest) - v($nodes[$route]))
    if length(ron) > 1
      let ron = -1
    end
    let input_v = 0.1 + $level_value * ($vdd_value - 0.2)
    if ron > $route_max
      set route_max = $&ron
      set route_worst_v = $&input_v
    end
    if ron < $route_min
      set route_min = $&ron
    end
    let next = $step + 1
    set step = $&next
  end
  if $route_min <= 0
    echo "Error: no route resistance for $names[$route] at some input level"
    set failed = 1
  else
    if $route = 1
      set steer_ron = $route_max
    else
      set tail_ron = $route_max
    end
    if $route_max > $ron_max
      set ron_max = $route_max
      set ron_worst_v = $route_worst_v
    end
  end
  alter $sweeps[$route] dc = 0.5
  alter $selects[$route] dc = 0
end

* leakage, VSTEER and VTAIL swept against each other
* Cases 1 and 2 have the mux off and the tester holding ATEST at VSS, then
* at VDD. In 3 and 4 the VTAIL route, then the VSTEER route is on and the
* pin is released, so ATEST follows the routed node and the idle route must
* still hold.
set sel0_on = ( 0 0 0 1 )
set sel1_on = ( 0 0 1 0 )
set pin_held = ( 1 1 0 0 )
set pin_high = ( 0 1 0 0 )
set pin_names = ( VSS VDD released released )
set leak_points = 1681

set off_max = -1
set off_node = none
set off_v = 0
set off_pin = none
set cross_max = -1
set cross_node = none
set cross_v = 0
set load_max = -1
set idd_max = -1

foreach case 1 2 3 4
  let level = $sel0_on[$case] * $vdd_value
  set level_value = $&level
  alter vsel0 dc = $level_value
  let level = $sel1_on[$case] * $vdd_value
  set level_value = $&level
  alter vsel1 dc = $level_value
  let level = $pin_high[$case] * $vdd_value
  set level_value = $&level
  alter vpin dc = $level_value
  if $pin_held[$case] = 1
    alter rpin = 100
  else
    alter rpin = 1e12
  end

  destroy all
  dc vsteer_sweep 0 1 0.025 vtail_sweep 0 1 0.025
  set points = 0
  let count = length(v(vsteer))
  set points = $&count
  if $points < $leak_points
    echo "Error: leakage sweep $case stopped after $points of $leak_points points"
    set failed = 1
  else
    let supply_na = vecmax(abs(i(vdd))) * 1e9
    if $pin_held[$case] = 1
      if supply_na > $idd_max
        set idd_max = $&supply_na
      end
    end
    foreach node 1 2
      let current = abs(i($senses[$node])) * 1e9
      let peak = vecmax(current)
      let hit = current ge peak
      let index = vecmax(hit * vector(length(hit)))
      set index_value = "$&index"
      let at = v($nodes[$node])[$index_value]
      set peak_value = $&peak
      set at_value = $&at
      * sort by route state
      if $node = 1
        set routed = $sel0_on[$case]
        set other = $sel1_on[$case]
      else
        set routed = $sel1_on[$case]
        set other = $sel0_on[$case]
      end
      if $routed = 1
        if $peak_value > $load_max
          set load_max = $peak_value
        end
      end
      if $other = 1
        if $peak_value > $cross_max
          set cross_max = $peak_value
          set cross_node = $names[$node]
          set cross_v = $at_value
        end
      end
      if $routed = 0
        if $other = 0
          if $peak_value > $off_max
            set off_max = $peak_value
            set off_node = $names[$node]
            set off_v = $at_value
            set off_pin = $pin_names[$case]
          end
        end
      end
    end
  end
end

* off-state load at mid-supply, 1 MHz
alter vsel0 dc = 0
alter vsel1 dc = 0
alter vpin dc = 0
alter rpin = 100
alter vsteer_sweep dc = 0.5
alter vtail_sweep dc = 0.5
alter iprobe acmag = 0
set steer_load = -1
set tail_load = -1
foreach node 1 2
  alter $senses[$node] acmag = 1
  destroy all
  ac lin 1 1e6 1e6
  let load_ff = -1
  let load_ff = abs(imag(i($senses[$node]))) / (2 * pi * 1e6) * 1e15
  if $node = 1
    set steer_load = $&load_ff
  else
    set tail_load = $&load_ff
  end
  alter $senses[$node] acmag = 0
end
if $steer_load <= 0
  echo "Error: no load capacitance on VSTEER"
  set failed = 1
end
if $tail_load <= 0
  echo "Error: no load capacitance on VTAIL"
  set failed = 1
end

if $off_max <= 0
  echo "Error: no off-state leakage figure"
  set failed = 1
end
if $cross_max <= 0
  echo "Error: no leakage figure with the other route on"
  set failed = 1
end
if $load_max <= 0
  echo "Error: no load figure for the routed node"
  set failed = 1
end
if $idd_max <= 0
  echo "Error: no supply current with the mux off"
  set failed = 1
end

if $failed > 0
  echo "Error: testmux bench failed, no figures printed"
  quit 1
end

echo "ron_steer_ohm = $steer_ron"
echo "ron_tail_ohm = $tail_ron"
echo "ron_max_ohm = $ron_max"
echo "ron_worst_v = $ron_worst_v"
echo "off_leak_max_na = $off_max"
echo "off_leak_worst_v = $off_v"
echo "off leakage peak: $off_node at $off_v V, ATEST at $off_pin"
echo "cross_leak_max_na = $cross_max"
echo "cross leakage peak: $cross_node at $cross_v V"
echo "on_load_max_na = $load_max"
echo "idd_off_na = $idd_max"
echo "cload_steer_ff = $steer_load"
echo "cload_tail_ff = $tail_load"
.endc

.end
