* stability: loop gain broken at the amplifier output, gains 1 to 8
.include spice/amp.spice

.param cmk=2 gain=1 probe_out=1 probe_gate=0

* supplies, reference and input
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VCM CM 0 {0.1 + cmk*(vdd-0.2)/4}
RINP CM INP 1k

* amplifier with its load
Xamp VDD 0 INP INN OUTA VSTEER VTAIL amp
RLOAD OUTA VREF 10k
CLOAD OUTA 0 10p

* probes: the output one keeps the INN pole inside the measured loop
VPOUT OUTS OUTA dc 0 ac {probe_out}
VPGATE INN INNG dc 0 ac {probe_gate}
Xstring OUTS VREF INNG GSEL3 GSEL2 GSEL1 GSEL0 VDD 0 fb_string

* gain select through 1 kOhm, as from the decoder's outputs
VG0 G0S 0 {gain==1 ? vdd : 0}
VG1 G1S 0 {gain==2 ? vdd : 0}
VG2 G2S 0 {gain==4 ? vdd : 0}
VG3 G3S 0 {gain==8 ? vdd : 0}
RG0 G0S GSEL0 1k
RG1 G1S GSEL1 1k
RG2 G2S GSEL2 1k
RG3 G3S GSEL3 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain 1 across common mode
foreach k 0 1 2 3 4
  alterparam cmk=$k
  reset
  op
  let iop = 1e6*@m.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id]
  let ion = 1e6*@m.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "output_pmos_ua_cm$k = $&iop"
  echo "output_nmos_ua_cm$k = $&ion"
  ac dec 20 100 1g
  set name = "gain1_cm$k"
  wrdata {$name}.dat v(outa) v(outs)
end

* gains 2, 4 and 8 at mid-supply
alterparam cmk=2
foreach g 2 4 8
  alterparam gain=$g
  reset
  ac dec 20 100 1g
  set name = "gain$g"
  wrdata {$name}.dat v(outa) v(outs)
end

* gain 2 with the probe between the gate and INN, for comparison
alterparam gain=2
alterparam probe_out=0
alterparam probe_gate=1
reset
ac dec 20 100 1g
wrdata gate_probe.dat v(inng) v(inn)
.endc
.end
