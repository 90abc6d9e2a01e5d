* gmloop: constant-gm loop gain, broken at the gate of the added-current device

.param cmk=2

* supplies and input
VDD VDD 0 {vdd}
VCM CM 0 {0.1 + cmk*(vdd-0.2)/4}
RINP CM INP 1k
RINN CM INN 1k

* summing outputs held where the class-AB stage keeps them
VX2 X2 0 {vdd-0.48}
VY2 Y2 0 0.56

* core as in the core cell, with INT and INTG split by the probe
Xinput VDD 0 INP INN TN TP FT1 FT2 FB1 FB2 X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFP input_stage
Xloop VDD 0 INP TN TP FT1 FT2 FB1 FB2 VBN VBP VRNH VRNL VRPH VRPL VSTEER VTAIL VCP INT INTG gm_loop
VPROBE INTG INT dc 0 ac 1
Xbias VDD 0 VBN VBP VCN VCP VFN VFP VRNH VRNL VRPH VRPL bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4
  alterparam cmk=$k
  reset
  ac dec 20 10 100meg
  set name = "loop_cm$k"
  wrdata {$name}.dat v(int) v(intg)
end
.endc
.end
