sine with a second harmonic at -110 dB through a divider
* 0.65 V fundamental and 2.0555 uV at 20 kHz, so THD is -110.00 dB
vref ref 0 dc 0.9
v1 a ref sin(0 0.65 10k)
v2 in a sin(0 2.0555u 20k 0 0 60)
r1 in out 1k
r2 out ref 1k
c1 out ref 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 300u 0 0.5u
wrdata harmonic110.dat v(out) v(ref)
.endc
.end
