* response: closed-loop gain against frequency at each gain, and rejection of VDD at gains 1 and 8

.include spice/amprailgain.spice

* cmk: common mode at 0.1 V (-1), VDD/2 (0) or VDD-0.1 V (1)
.param gcode=0 cmk=0
.param cm={cmk < 0 ? 0.1 : (cmk > 0 ? vdd - 0.1 : vdd/2)}
VDD VDD 0 dc {vdd} ac 0
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 dc {cm} ac 1
RINP INS INP 1k

* gain code G1 G0 from gcode 0 to 3
VG1 G1S 0 {gcode >= 2 ? vdd : 0}
VG0 G0S 0 {(gcode == 1 || gcode == 3) ? vdd : 0}
RG1 G1S G1 100
RG2 G2 0 100
RG0 G0S G0 100

* An operating point has no supply ramp, so reset is held asserted: that
* is the state the logic leaves after a release with the serial port idle.
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100
RRST RSTN 0 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2 amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain 1 at 0.1 V, VDD/2 and VDD-0.1 V, gains 2 to 8 at VDD/2
set case = g1_low
foreach k 0 1 2 3 4 5
  if $k = 0
    alterparam gcode=0
    alterparam cmk=-1
  end
  if $k = 1
    alterparam cmk=0
    set case = g1_mid
  end
  if $k = 2
    alterparam cmk=1
    set case = g1_high
  end
  if $k = 3
    alterparam gcode=1
    alterparam cmk=0
    set case = g2
  end
  if $k = 4
    alterparam gcode=2
    set case = g4
  end
  if $k = 5
    alterparam gcode=3
    set case = g8
  end
  reset
  alter vin acmag=1
  alter vdd acmag=0
  ac dec 20 10 100meg
  wrdata closedloop_{$case}.dat v(out) v(inp) v(vref)

  * the same point driven from VDD alone, at gain 1 and gain 8
  if ($k < 3) | ($k = 5)
    alter vin acmag=0
    alter vdd acmag=1
    ac dec 20 10 100meg
    wrdata supply_{$case}.dat v(out) v(inp) v(vref)
  end
end
.endc
.end
