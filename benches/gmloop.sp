* gmloop: constant-gm loop gain by double injection between the core pins INT and INTG
.include spice/core.spice

* supplies, reference and input
VDD VDD 0 {vdd}
VCM CM 0 {vdd/2}
RINP CM INP 1k
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100

* the amplifier as a follower at DC only, with its own output stage and load
LSERVO OUT INN 1e12
CSERVO INN 0 1
Xcore VDD 0 INP INN X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFQ VRNH VRNL VRPH VRPL VSTEER VTAIL INT INTG core
Xout VDD 0 X2 Y2 OUT VFN VFP output_stage
Xbias VDD 0 VBN VBP VCN VCP VFN VFP VFQ VRNH VRNL VRPH VRPL bias
RLOAD OUT VREF 10k
CLOAD OUT 0 10p

* break at J: VFWD injects the voltage and IINJ the current, and the
* currents from INT and on to INTG are read in VRET and VFWD
VRET INT J dc 0
VFWD J INTG dc 0 ac 1
IINJ 0 J dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* A positive point is the common mode above VSS, a negative one its drop
* below VDD, so the points follow each pair's turn-off at every supply.
* The post script checks for 14 points, so change its --points with this list.
foreach point 0.1 0.2 0.3 0.4 0.5 0.6 0.75 -0.75 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1
  let cm = $point
  set name = "loop_vss+$point"
  if cm < 0
    let cm = supply + $point
    set name = "loop_vdd$point"
  end
  alter vcm dc = $&cm

  alter vfwd acmag = 1
  alter iinj acmag = 0
  ac dec 20 10 100meg
  wrdata {$name}_v.dat v(int) v(intg)

  alter vfwd acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 100meg
  wrdata {$name}_i.dat i(vret) i(vfwd)
end
.endc
.end
