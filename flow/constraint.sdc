# testctl timing: serial port at 20 MHz, CSN as a second clock
current_design testctl

# clocks
# SCK rises at 0 and 50 ns. CSN is given twice the period so that it can rise
# 25 ns after an SCK rising edge and fall 25 ns before one. This is the serial
# timing rule: CSN falls at least 25 ns before the first SCK rising edge of a
# frame and rises at least 25 ns after the last one.
create_clock -name sck -period 50 -waveform {0 25} [get_ports SCK]
create_clock -name csn -period 100 -waveform {25 75} [get_ports CSN]

# inputs
set_input_delay -clock sck -clock_fall -max 10 [get_ports SDI]
set_input_delay -clock sck -clock_fall -min 0 [get_ports SDI]
set_input_transition 1 [get_ports {SCK CSN SDI RSTN G2 G1 G0}]

# RSTN is released only while the port is idle (CSN high, SCK low), so no
# flip-flop is clocked near its edge and it needs no recovery or removal check.
set_false_path -from [get_ports RSTN]

# outputs
# GSEL, TSEL, BYP, RFEN and RSEL are static gate drives of the analog
# switches, so they get a load and no output delay: gate capacitance of the
# string's and the test mux's largest switches. subunity has no circuit yet.
# BYP drives the two series gates of the bypass T-switch, each of half a gain
# gate's resistance, so it gets four times the GSEL load, and RFEN and RSEL get
# the GSEL load until that leaf sizes their gates.
set_load 0.05 [get_ports {GSEL[*]}]
set_load 0.3 [get_ports {TSEL[*]}]
set_load 0.2 [get_ports BYP]
set_load 0.05 [get_ports {RFEN RSEL[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

