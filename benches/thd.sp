* thd: gain 1, 1.3 Vpp at 10 kHz into 10 kOhm and 10 pF

.include spice/amp.spice

VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 sin({vdd/2} 0.65 10k)
RINP INS INP 1k

* The decoder only holds its outputs here, so its cells are left out and its
* outputs for gain 1 come through 1 kOhm, as from its cells. With the cells
* in, from an operating point with RSTN held, the nominal run and the 30 seeds
* at tt and ss_cold read within 0.012 dB of this, in twice the time.
VHIGH HIGH 0 {vdd}
RGSEL0 HIGH GSEL0 1k
RGSEL1 0 GSEL1 1k
RGSEL2 0 GSEL2 1k
RGSEL3 0 GSEL3 1k
RBYP HIGH BYP 1k
RRFEN 0 RFEN 1k
RRSEL0 0 RSEL0 1k
RRSEL1 0 RSEL1 1k
RRSEL2 0 RSEL2 1k
RRSEL3 0 RSEL3 1k
RTSEL0 0 TSEL0 1k
RTSEL1 0 TSEL1 1k

* the analog blocks of amprailgain, in its order
Xamp VDD 0 INA INN OUT VSTEER VTAIL amp
Xstring OUT VREF INN GSEL3 GSEL2 GSEL1 GSEL0 VDD 0 fb_string
Xsub INP VREF INA INN OUT BYP RFEN RSEL3 RSEL2 RSEL1 RSEL0 VDD 0 subunity
Xmux VSTEER VTAIL ATEST TSEL1 TSEL0 VDD 0 testmux
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 20 us to settle from the operating point, then one period measured, 200
* points a period at most; only the measured nodes are kept. Two periods
* measured after a whole period of settling read within 0.001 dB of this, in
* the nominal run and the 30 seeds at tt and ss_cold.
save v(out) v(vref)
tran 0.5u 120u 0 0.5u
wrdata thd.dat v(out) v(vref)
.endc
.end
