* noise_density: input-referred noise against frequency at gain 8, mid-supply common mode

.include spice/amprailgain.spice

VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 dc {vdd/2} ac 1
* the source resistor is kept out of the noise figure
RINP INS INP 1k noisy=0
VG1 G1S 0 {vdd}
VG0 G0S 0 {vdd}
RG1 G1S G1 100
RG2 G2 0 100
RG0 G0S G0 100

* An operating point has no supply ramp, so reset is held asserted: that
* is the state the logic leaves after a release with the serial port idle.
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100
RRST RSTN 0 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2 amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

noise v(out, vref) VIN dec 20 10 1meg
* the spectral densities are the plot before the integrated noise
setplot previous
write noise_density.raw frequency inoise_spectrum onoise_spectrum

* referred by the gain at the pins, as in the noise row
ac dec 20 10 1meg
wrdata noise_gain.dat v(out) v(inp) v(vref)
.endc
.end
