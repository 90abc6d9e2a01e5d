* margin: saturation margin of every core, output-stage and bias device over common mode and output level, loop residual, tail monitors and offset shift
* The leaves are simulated from their schematics, since the device probes
* do not reach an extracted core.
.include build/spice/input_stage.spice
.include build/spice/gm_loop.spice

* supplies, reference and input
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VCM CM 0 {vdd/2}
RINP CM INP 1k

* DC servo: VSHIFT puts OUT at the level asked for while INN follows INP,
* and with VSHIFT at zero the amplifier is a follower
LSERVO OUT NS 1e12
VSHIFT NS INN 0
CSERVO INN 0 1

* the amplifier with its load, the core as in the core cell
Xinput VDD 0 INP INN TN TP FT1 FT2 FB1 FB2 X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFQ input_stage
Xloop VDD 0 INP TN TP FT1 FT2 FB1 FB2 VBN VBP VCN VCP VRNH VRNL VRPH VRPL VSTEER VTAIL INT INT gm_loop
Xout VDD 0 X2 Y2 OUT VFN VFP output_stage
Xbias VDD 0 VBN VBP VCN VCP VFN VFP VFQ VRNH VRNL VRPH VRPL bias
RLOAD OUT VREF 10k
CLOAD OUT 0 10p

.control
set num_threads=1
op
let top = v(vdd) - 0.1
let intervals = 2*ceil((top - 0.1)/0.1 - 1e-6)
let pitch = (top - 0.1)/intervals
let points = intervals + 1
set points = "$&points"
set pitch = "$&pitch"
set low = 0.1
set high = "$&top"
set n = sky130_fd_pr__nfet_01v8_lvt
set p = sky130_fd_pr__pfet_01v8_lvt
set nplain = sky130_fd_pr__nfet_01v8
echo "cm out cell device vds vdsat id" > margins.dat
set vos_low = 1
set vos_high = -1

* devices by cell and type
* The start-up devices of bias are left out: once the bias runs, MSU3 is off
* and MSU2 holds SU in triode on purpose.
set input_n = ( xmn1 xmn2 xmnt xmf2 xmns1 xmns2 xmnc1 xmnc2 xmapt xmapm1 xmapm2 xmand1 xmand2 
+ xmano1 xmano2 )
set input_plain_n = ( xmap1 xmap2 )
set input_p = ( xmp1 xmp2 xmpt xmps1 xmps2 xmpc1 xmpc2 xmf1 xmapd1 xmapd2 xmapo1 xmapo2 xman1 xman2 
+ xmant xmanm1 xmanm2 )
set loop_n = ( xmmn xmtnm xmtnma xmni xmri xmrt1 xmrt2 xmvt xmkni xmkn1 xmkn2 xmpb xmpa xmpb2 xmpb4 
+ xmkp3 xmfc3 xmfc4 xmrn1 xmrn2 xmrr1 xmrr2 xmrrt xmcba xmcbb xmcna xmcnb xmvps xmvc xmadd xmsn xmsp 
+ xmnsh xmtna1 xmtna2 xmtna3 xmtna4 xmfn xmtfn xmfni xmfpb xmfpa xmfpd2 )
set loop_p = ( xmnb xmna xmnb2 xmnb3 xmnb4 xmkn3 xmfc1 xmfc2 xmmp xmtpm xmtpma xmpi xmrqi xmrpt1 
+ xmrpt2 xmkpi xmkp1 xmkp2 xmrp1 xmrp2 xmrq1 xmrq2 xmrqt xmcta xmctb xmcca xmccb xmvpd xmvcs xmnd 
+ xmpd xmtpa1 xmtpa2 xmtpa3 xmtpa4 xmnsc xmfnb xmfna xmfd2 xmfp xmtfp xmfpi )
set output_n = ( xmab2 xmon )
set output_p = ( xmab1 xmop )
set bias_n = ( xmb1 xmb2 xmcn2 xmcp1 xmfp3 xmfq3 xmfn2 xmfn1 )
set bias_p = ( xmb3 xmb4 xmcn1 xmcp2 xmfp1 xmfp2 xmfq1 xmfq2 xmfn3 )

set k = 0
while $k < $points
  let cm = 0.1 + $k*$pitch
  set cm = "$&cm"
  alter vcm dc = $cm

  * the follower first, then OUT at both ends of its range where it is not there already
  set outs = ( $cm )
  if $cm > ($low + 1e-6)
    set outs = ( $outs $low )
  end
  if $cm < ($high - 1e-6)
    set outs = ( $outs $high )
  end
  foreach out $outs
    let shift = $out - $cm
    alter vshift dc = $&shift
    op
    if $out = $cm
      let vos = v(out) - v(inp)
      set vos = "$&vos"
      if $vos < $vos_low
        set vos_low = $vos
      end
      if $vos > $vos_high
        set vos_high = $vos
      end
    end
    foreach d $input_n
      let vds = @m.xinput.{$d}.m{$n}[vds]
      let vdsat = @m.xinput.{$d}.m{$n}[vdsat]
      let id = @m.xinput.{$d}.m{$n}[id]
      echo "$cm $out input_stage $d $&vds $&vdsat $&id" >> margins.dat
    end
    foreach d $input_plain_n
      let vds = @m.xinput.{$d}.m{$nplain}[vds]
      let vdsat = @m.xinput.{$d}.m{$nplain}[vdsat]
      let id = @m.xinput.{$d}.m{$nplain}[id]
      echo "$cm $out input_stage $d $&vds $&vdsat $&id" >> margins.dat
    end
    foreach d $input_p
      let vds = @m.xinput.{$d}.m{$p}[vds]
      let vdsat = @m.xinput.{$d}.m{$p}[vdsat]
      let id = @m.xinput.{$d}.m{$p}[id]
      echo "$cm $out input_stage $d $&vds $&vdsat $&id" >> margins.dat
    end
    foreach d $loop_n
      let vds = @m.xloop.{$d}.m{$n}[vds]
      let vdsat = @m.xloop.{$d}.m{$n}[vdsat]
      let id = @m.xloop.{$d}.m{$n}[id]
      echo "$cm $out gm_loop $d $&vds $&vdsat $&id" >> margins.dat
    end
    foreach d $loop_p
      let vds = @m.xloop.{$d}.m{$p}[vds]
      let vdsat = @m.xloop.{$d}.m{$p}[vdsat]
      let id = @m.xloop.{$d}.m{$p}[id]
      echo "$cm $out gm_loop $d $&vds $&vdsat $&id" >> margins.dat
    end
    foreach d $output_n
      let vds = @m.xout.{$d}.m{$n}[vds]
      let vdsat = @m.xout.{$d}.m{$n}[vdsat]
      let id = @m.xout.{$d}.m{$n}[id]
      echo "$cm $out output_stage $d $&vds $&vdsat $&id" >> margins.dat
    end
    foreach d $output_p
      let vds = @m.xout.{$d}.m{$p}[vds]
      let vdsat = @m.xout.{$d}.m{$p}[vdsat]
      let id = @m.xout.{$d}.m{$p}[id]
      echo "$cm $out output_stage $d $&vds $&vdsat $&id" >> margins.dat
    end
    foreach d $bias_n
      let vds = @m.xbias.{$d}.m{$n}[vds]
      let vdsat = @m.xbias.{$d}.m{$n}[vdsat]
      let id = @m.xbias.{$d}.m{$n}[id]
      echo "$cm $out bias $d $&vds $&vdsat $&id" >> margins.dat
    end
    foreach d $bias_p
      let vds = @m.xbias.{$d}.m{$p}[vds]
      let vdsat = @m.xbias.{$d}.m{$p}[vdsat]
      let id = @m.xbias.{$d}.m{$p}[id]
      echo "$cm $out bias $d $&vds $&vdsat $&id" >> margins.dat
    end
  end
  let next = $k + 1
  set k = "$&next"
end
echo "points = $points"
* the follower's offset from its lowest to its highest value over common mode
let shift = 1e3*($vos_high - $vos_low)
echo "offset_shift_mv = $&shift"
.endc
.end
