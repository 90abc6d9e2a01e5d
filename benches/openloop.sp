* openloop: DC gain into 10 kOhm over common mode and output level, the idle output device at both output ends, output quiescent current over common mode
.include spice/amp.spice

.param cm=0.9 level=0.9

* supplies, reference and input
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VCM CMS 0 {cm}
VIN INS CMS dc 0 ac 1
RINP INS INP 1k

* DC servo: the loop is closed at DC through LSERVO, and VSHIFT puts OUT at
* the level asked for while INN follows INP. At 0.1 Hz INN is held at ground,
* so the input common mode does not follow the output. The gain is read at
* 0.1 Hz because the dominant pole of the boosted first stage lies near 10 Hz.
LSERVO OUT NS 1e12
VSHIFT NS INN {level - cm}
CSERVO INN 0 1

Xamp VDD 0 INP INN OUT VSTEER VTAIL amp
RLOAD OUT VREF 10k
CLOAD OUT 0 10p

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let half = supply/2
set half = "$&half"
let top = supply - 0.1
set top = "$&top"
set worst = 1000
set worst_at = none
set idle_low = 0
set idle_high = 0

* gain at every pair of common mode and output level
foreach c 0.1 $half $top
  foreach step 0.1 0.15 0.2 0.3 0 -0.3 -0.2 -0.15 -0.1
    if $step = 0
      set o = $half
    else
      if $step > 0
        set o = $step
      else
        let level = $supply + $step
        set o = "$&level"
      end
    end
    alterparam cm=$c
    alterparam level=$o
    reset
    ac lin 1 0.1 0.1
    let a = db(abs(v(out)/(v(inp) - v(inn))))
    set a = "$&a"
    echo "cm $c out $o: gain $a dB"

    * the idle output device at each end of the output range
    if $step = 0.1
      let idle = 1e6*@m.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id]
      echo "cm $c out $o: idle PMOS $&idle uA"
      if idle > $idle_low
        set idle_low = "$&idle"
      end
    end
    if $step = -0.1
      let idle = 1e6*@m.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
      echo "cm $c out $o: idle NMOS $&idle uA"
      if idle > $idle_high
        set idle_high = "$&idle"
      end
    end
    if $a < $worst
      set worst = $a
      set worst_at = "cm $c out $o"
    end
  end
end
echo "lowest gain at $worst_at"

* gain and output offset with the output at VREF
alterparam cm=$half
alterparam level=$half
reset
op
let vout = 1e3*(v(out) - v(vref))
set vout = "$&vout"
ac lin 1 0.1 0.1
let a = db(abs(v(out)/(v(inp) - v(inn))))
set gain_vref = "$&a"

* quiescent current of the output pair with OUT at VREF, so no load current
set iq_dev = 0
set iq_list = ( )
foreach c 0.1 0.3 0.5 0.7 $half -0.7 -0.5 -0.3 -0.1
  if $c < 0
    let level = $supply + $c
    set c = "$&level"
  end
  alterparam cm=$c
  alterparam level=$half
  reset
  op
  let iq = 1e6*min(@m.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id], @m.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
  set iq = "$&iq"
  echo "cm $c: output quiescent $iq uA"
  if $c = $half
    set iq_mid = $iq
  end
  set iq_list = ( $iq_list $iq )
end
foreach iq $iq_list
  let deviation = 100*abs($iq/$iq_mid - 1)
  if deviation > $iq_dev
    set iq_dev = "$&deviation"
  end
end

echo "gain_db = $worst"
echo "gain_vref_db = $gain_vref"
echo "out_from_vref_mv = $vout"
echo "iq_vref_ua = $iq_mid"
echo "iq_dev_pct = $iq_dev"
let idle_low_pct = 100*$idle_low/$iq_mid
let idle_high_pct = 100*$idle_high/$iq_mid
echo "idle_low_ua = $idle_low"
echo "idle_high_ua = $idle_high"
echo "idle_low_pct = $&idle_low_pct"
echo "idle_high_pct = $&idle_high_pct"
.endc
.end
