* openloop: open-loop response of the amplifier, input at VDD/2, OUT at VREF and at the full-scale peaks, for the model fit
.include header.spice
.include cells.spice

* supplies, reference and input
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS VREF dc 0 ac 1
RINP INS INP 1k

* DC servo as in benches/openloop.sp: closed at DC through LSERVO, open
* above a few tenths of a hertz, with OUT shifted by swing from INN
.param swing=0
LSERVO OUT NS 1e12
VSHIFT NS INN {swing}
CSERVO INN 0 1

Xamp VDD 0 INP INN OUT VSTEER VTAIL amp
RLOAD OUT VREF 10k
CLOAD OUT 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "out = $&v(out)"
echo "vref = $&v(vref)"
let gm_p = @m.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_n = @m.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_p = @m.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds_n = @m.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[gds]
let cgg_p = @m.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[cgg]
let cgg_n = @m.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[cgg]
let id_p = @m.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id]
let id_n = @m.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
echo "output_gm = $&gm_p $&gm_n"
echo "output_gds = $&gds_p $&gds_n"
echo "output_id = $&id_p $&id_n"
echo "output_cgg = $&cgg_p $&cgg_n"
ac dec 10 0.1 1g
let error = v(inp) - v(inn)
wrdata openloop.dat v(out) error

* DC gain at the full-scale peaks, OUT at VREF + swing
set names = ( low high )
set swings = ( -0.65 0.65 )
foreach index 1 2
  alterparam swing=$swings[$index]
  reset
  ac lin 1 0.1 0.1
  let gain = abs(v(out)/(v(inp) - v(inn)))
  echo "gain_$names[$index] = $&gain"
  destroy all
end
.endc
.end
