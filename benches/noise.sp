* noise: input-referred noise at gain 8, mid-supply common mode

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
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100
* reset held, since the test register has no power-on state and this bench
* starts from an operating point
VRST RSTS 0 0
RRST RSTS RSTN 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2 amprailgain
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
set filetype=ascii

* one spot with a device summary, so every source is listed
noise v(out, vref) VIN lin 1 10k 10k 1
setplot noise1
let output_density = onoise_spectrum
set output_density = "$&output_density"
write noise.raw

* Referred by the gain at the pins, since VREF moves through its 100 Ohm
* and the gain from the source reads about 10 % low.
ac lin 1 10k 10k
let gain = abs((v(out) - v(vref))/(v(inp) - v(vref)))
let en = 1e9*$output_density/gain
echo "gain_pins = $&gain"

* A gain far from 8 means the wrong tap (test mode left set, say), so the
* figure is withheld and the row fails as unmeasured.
if abs(gain - 8) > 0.16
  echo "gain at the pins is not 8 within 2 %, no noise figure"
else
  echo "en_10k_nv = $&en"
end
.endc
.end
