sine with known 2nd and 3rd harmonics through a divider
* 0.65 V fundamental, 2nd at -60 dB and 3rd at -66 dB, so THD is -59.03 dB
vref ref 0 dc 0.9
v1 a ref sin(0 0.65 10k)
v2 b a sin(0 0.65m 20k)
v3 in b sin(0 0.32578m 30k)
r1 in out 1k
r2 out ref 1k
c1 out ref 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 300u 0 0.5u
wrdata harmonics.dat v(out) v(ref)
.endc
.end
