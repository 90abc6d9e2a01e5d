* closed_loop: whole amplifier at gain 8, OUT at VREF and at the full-scale peaks, and its noise
.include header.spice
.include cells.spice
.include dut.spice

* The input is offset so that OUT sits near VDD/2 + swing, where swing is 0
* or +-0.65 V, the peaks of the 1.3 Vpp full-scale output. The 0.1358 and
* not 1/8 is because VREF moves by 1/80 of OUT - VREF through its 100 Ohm.
.param swing=0
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VIN INS 0 dc {vdd/2 + 0.1358*swing} ac 1
* the source resistor is kept out of the noise figure
RINP INS INP 1k noisy=0

* gain 8, test logic held in reset, serial port idle
VG1 G1S 0 {vdd}
VG0 G0S 0 {vdd}
RG1 G1S G1 100
RG0 G0S G0 100
RG2 G2 0 100
RRST RSTN 0 100
VCSN CSNS 0 {vdd}
RCSN CSNS CSN 100
RSCK SCK 0 100
RSDI SDI 0 100

Xdut VDD 0 INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2 dut
RLOAD OUT VREF 10k
CLOAD OUT 0 10p
CTEST ATEST 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
set names = ( low mid high )
set swings = ( -0.65 0 0.65 )
foreach index 1 2 3
  alterparam swing=$swings[$index]
  reset
  op
  echo "out_$names[$index] = $&v(out)"
  echo "idd_$names[$index] = $&i(vdd)"
  ac dec 40 1k 30meg
  let gain = v(out) - v(vref)
  wrdata closed_$names[$index].dat gain v(ins)
  destroy all
end

* noise at the pins, OUT at VREF
alterparam swing=0
reset
noise v(out, vref) VIN dec 5 10 100k
setplot noise1
let density = onoise_spectrum
ac dec 5 10 100k
let pins = abs((v(out) - v(vref))/(v(inp) - v(vref)))
let en = noise1.density/pins
wrdata noise.dat en
.endc
.end
