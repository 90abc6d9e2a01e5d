gm-C integrator driving a gate-like RC load, broken between int and intg
* T = gm (Zs || Zl) / (1 + s rg cg), Zs = r1 || c1, Zl = rg + 1/(s cg)
* DC gain gm r1 = 4, unity gain at 153.7 kHz with 102.7 deg of margin.
* Zs and Zl are comparable above 100 kHz, so -v(int)/v(intg) alone reads
* unity gain near 199 kHz.
.param gm=1u r1=4meg c1=0.8p rg=200k cg=0.2p

* break, with both injections at j
vret int j dc 0
vfwd j intg dc 0 ac 1
iinj 0 j dc 0 ac 0

* integrator, sensing the gate behind rg
g1 int 0 gate 0 {gm}
r1 int 0 {r1}
c1 int 0 {c1}

* gate
rg intg gate {rg}
cg gate 0 {cg}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
wrdata gmc_loop_v.dat v(int) v(intg)

alter vfwd acmag=0
alter iinj acmag=1
ac dec 20 10 100meg
wrdata gmc_loop_i.dat i(vret) i(vfwd)
.endc
.end
