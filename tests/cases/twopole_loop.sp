broken two-pole loop made of controlled sources
* T = 1000/((1+s/p1)(1+s/p2)) with p1 = 1 kHz and p2 = 1 MHz
vinj inj 0 dc 0 ac 1
e1 a 0 inj 0 -1000
r1 a b 1k
c1 b 0 159.155n
e2 c 0 b 0 1
r2 c ret 1k
c2 ret 0 159.155p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let loopgain = -v(ret)/v(inj)
wrdata twopole_loop.dat loopgain v(ret) v(inj)
.endc
.end
