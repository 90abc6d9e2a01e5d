ideal amplifier with one pole at gain 8, a tenth of VDD added at its output
* A = 1e5/(1 + s/(2 pi 10 Hz)), feedback 35k over 5k to VREF, 10k noisy source resistor
VDD VDD 0 dc 1.8 ac 0
VREF VREF 0 0.9
VIN INS 0 dc 0.9 ac 1 pwl(0 0.85 10u 0.85 10.01u 0.95)
RS INS INP 10k
EAMP X 0 INP INN 1e5
RP X Y 1k noisy=0
CP Y 0 15.9155u
EOUT OUT 0 value={v(y) + 0.1*v(vdd)}
RF OUT INN 35k noisy=0
RG INN VREF 5k noisy=0
.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
wrdata closedloop_g8.dat v(out) v(inp) v(vref)
alter vin acmag=0
alter vdd acmag=1
ac dec 20 10 100meg
wrdata supply_g8.dat v(out) v(inp) v(vref)
alter vin acmag=1
alter vdd acmag=0
noise v(out, vref) VIN dec 20 10 1meg
* the spectral densities are the plot before the integrated noise
setplot previous
write noise_density.raw frequency inoise_spectrum onoise_spectrum
ac dec 20 10 1meg
wrdata noise_gain.dat v(out) v(inp) v(vref)
tran 5n 40u 0 5n
wrdata step.dat v(out) v(inp) v(vref)
.endc
.end
