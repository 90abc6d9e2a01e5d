* subunity_stability: loop gain broken at the amplifier output and closed-loop bandwidth, gains -1/2 to -1/16
.include spice/amp.spice

.param gain=2 probe=1 current=0 drive=0

* supplies, reference and input
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 dc {vdd/2} ac {drive}
RINP INS INP 1k

* amplifier, non-inverting input on INA
Xamp VDD 0 INA INN OUTA VSTEER VTAIL amp

* Break at J, the amplifier's output pin, by double injection: VFWD injects
* the voltage and IINJ the current, and VRET and VFWD read the currents. The
* load sits past the break with RF and the string. In this range INA sits at
* VREF, so the load current into VREF is a second path around the amplifier,
* and it must cross the break too.
VRET OUTA J dc 0
VFWD J OUTS dc 0 ac {probe}
IINJ 0 J dc 0 ac {current}
RLOAD OUTS VREF 10k
CLOAD OUTS 0 10p
Xstring OUTS VREF INN GSEL3 GSEL2 GSEL1 GSEL0 VDD 0 fb_string
Xsub INP VREF INA INN OUTS BYP RFEN RSEL3 RSEL2 RSEL1 RSEL0 VDD 0 subunity

* second range through 1 kOhm, as from the decoder's outputs
RGS3 GSEL3 0 1k
RGS2 GSEL2 0 1k
RGS1 GSEL1 0 1k
RGS0 GSEL0 0 1k
RBYP BYP 0 1k
VRFEN RFENS 0 {vdd}
RRFEN RFENS RFEN 1k
VRS0 RS0S 0 {gain==2 ? vdd : 0}
VRS1 RS1S 0 {gain==4 ? vdd : 0}
VRS2 RS2S 0 {gain==8 ? vdd : 0}
VRS3 RS3S 0 {gain==16 ? vdd : 0}
RRS0 RS0S RSEL0 1k
RRS1 RS1S RSEL1 1k
RRS2 RS2S RSEL2 1k
RRS3 RS3S RSEL3 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set bw_min = 1e12
set bw_min_at = none
foreach g 2 4 8 16
  alterparam gain=$g

  * loop gain, voltage then current injection
  alterparam probe=1
  alterparam current=0
  alterparam drive=0
  reset
  ac dec 20 100 1g
  set name = "loop_g$g"
  wrdata {$name}_v.dat v(outa) v(outs)
  destroy all
  alterparam probe=0
  alterparam current=1
  reset
  ac dec 20 100 1g
  wrdata {$name}_i.dat i(vret) i(vfwd)
  destroy all

  * closed-loop response from the INP pin, -3 dB from its value at 1 kHz
  alterparam current=0
  alterparam drive=1
  reset
  ac dec 40 1k 100meg
  let response = db(v(outs)/v(inp))
  let low = response[0]
  let target = low - 3
  let bw = 0
  meas ac bw when response=$&target fall=1
  if bw <= 0
    echo "Error: no -3 dB point of the closed loop at gain -1/$g"
  end
  let gain_low = 10^(low/20)
  let bw_khz = bw/1e3
  echo "gain -1/$g: closed-loop gain $&gain_low, -3 dB at $&bw_khz kHz"
  if bw_khz < $bw_min
    set bw_min = "$&bw_khz"
    set bw_min_at = "gain -1/$g"
  end
  destroy all
end
echo "lowest bandwidth at $bw_min_at"
echo "bw_min_khz = $bw_min"
.endc
.end
