# testctl

testctl is the small digital block of the amplifier. It turns the gain code on G2 G1 G0 into the gate drives of both gain ranges. The one-hot GSEL lines pick the feedback string's tap for gains 1 to 8, and BYP, RFEN and the one-hot RSEL lines set subunity's gates for gains -1/2 to -1/16. It also holds the test mode that production test sets through a three-wire serial port. In test mode the gain is forced to 1 in the first range and TSEL connects VSTEER or VTAIL to ATEST through the test mux. The RTL is rtl/testctl.sv, synthesised onto sky130_fd_sc_hd cells by syn/testctl.ys and converted to SPICE for the transistor benches by scripts/cells2spice.py. Synthesis puts a clkbuf_4 on SCK and on CSN, in place of the flow's clock trees, so that the flip-flops in the transistor benches see sharp clock edges ("Counter missing counts in the test-mode bench at ff_hot").

## Ports

| Port | Direction | Function |
|---|---|---|
| G2 | in | gain range, 0 for gains 1 to 8 and 1 for gains -1/2 to -1/16 |
| G1, G0 | in | gain within the range |
| CSN | in | frame select, active low |
| SCK | in | serial clock, data taken on the rising edge |
| SDI | in | serial data, MSB first |
| RSTN | in | asynchronous reset of the test logic, active low |
| GSEL3..GSEL0 | out | one-hot gain select, GSEL0 for gain 1 |
| TSEL1, TSEL0 | out | test mux select, TSEL0 routes VSTEER and TSEL1 routes VTAIL |
| BYP | out | bypass gate, high joins INA to INP |
| RFEN | out | RF gate, high connects RF from OUT to INN |
| RSEL3..RSEL0 | out | one-hot RIN tap select, RSEL0 for gain -1/2 |

The SPICE subcircuit has the pins in this order, with bus bits MSB first and VDD and VSS last.

## Normal operation

Out of test mode the gain outputs follow G2 G1 G0 with no clock, and TSEL is 00, so the test mux is off. In the first range the bypass joins INA to INP and one fb_string tap closes. In the second range every fb_string tap is open, the bypass is open, RF closes from OUT to INN and one RIN tap connects INP to INN.

| G2 G1 G0 | Gain | GSEL3..GSEL0 | BYP | RFEN | RSEL3..RSEL0 |
|---|---|---|---|---|---|
| 000 | 1 | 0001 | 1 | 0 | 0000 |
| 001 | 2 | 0010 | 1 | 0 | 0000 |
| 010 | 4 | 0100 | 1 | 0 | 0000 |
| 011 | 8 | 1000 | 1 | 0 | 0000 |
| 100 | -1/2 | 0000 | 0 | 1 | 0001 |
| 101 | -1/4 | 0000 | 0 | 1 | 0010 |
| 110 | -1/8 | 0000 | 0 | 1 | 0100 |
| 111 | -1/16 | 0000 | 0 | 1 | 1000 |

## Serial frames

A frame is sent with CSN low. SDI is taken on every rising edge of SCK, MSB first, and a bit counter counts the edges. The first 16 bits are compared with the key as they arrive, into one flag that stays set only while every bit so far has matched, and the 17th and 18th bits are kept as the route. This needs no 18-bit shift register. The counter stops at 19, and it is held at zero while CSN is high. When CSN rises, the frame is committed only if exactly 18 bits arrived, the first 16 equal the key 0xA35C and the route is not 11. Any other frame (17 bits, 19 or more, a wrong key, or route 11) changes nothing.

| Bits, in order sent | Contents |
|---|---|
| 1 to 16 | key, 0xA35C, MSB first |
| 17, 18 | route |

| Route | Effect | TSEL1 TSEL0 | Gain outputs |
|---|---|---|---|
| 00 | leave test mode | 00 | from G2 G1 G0 |
| 01 | VSTEER to ATEST | 01 | gain 1 |
| 10 | VTAIL to ATEST | 10 | gain 1 |
| 11 | reserved, ignored | unchanged | unchanged |

Test mode sets the outputs of gain 1 in the first range (GSEL 0001, BYP 1, RFEN 0, RSEL 0000) whatever G2 G1 G0 say, so that the common-mode sweep of the test reaches the input pairs and shows the steering transition.

For example, routing VSTEER sends 1010 0011 0101 1100 01 (0x28D71 as an 18-bit word), and leaving test mode sends 1010 0011 0101 1100 00.

## Serial timing

SCK may run at up to 20 MHz. These are the rules that the flow's constraints (flow/constraint.sdc) assume.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| SCK period | 50 | | ns |
| SCK high, SCK low | 25 | | ns |
| SDI change after SCK falls | 0 | 10 | ns |
| CSN falling to the first SCK rising edge | 25 | | ns |
| last SCK rising edge to CSN rising | 25 | | ns |
| CSN high between frames | 50 | | ns |

SCK edges while CSN is high are not counted.

CSN rising also clears the counter, so the commit cannot take the count at that edge without racing the clear. A first version did, with 0.49 ns of hold slack in static timing, and in the whole-circuit test-mode bench at tt no frame was committed ("Test frame lost to the counter clear"). The frame is therefore checked on every SCK edge into a flag (frame_ok), set only by the 18th edge of a frame with the key and a route other than 11, and CSN rising commits the route when the flag is set. The flag changes only on SCK edges, which the rules above keep 25 ns or more from CSN rising. A CSN pulse with no SCK edge commits the last frame again and so changes nothing. We keep clock tree synthesis off the counter's clear net (flow/cts_setup.tcl), because it would otherwise take the net for a branch of the CSN tree and pad the real tree to match it.

## Reset

The kit's flip-flops have no power-on state. RSTN must be held low while VDD ramps. The benches hold it low during their supply ramp, or throughout when they start from an operating point. RSTN low clears the test mode, the counter, the key flag and the route bits, so the gain decode works with RSTN held low. RSTN may only be released while CSN is high and SCK is low, which is why the constraints leave it untimed.

## Verification

`make logic` runs the Icarus testbench (tests/testctl_tb.sv) and the reset test (tests/testctl_reset_tb.sv) on the RTL and on the synthesised netlist with the kit's Verilog models. The testbench checks the outputs against a reference model of the frame rules after every frame and before every SCK rising edge. It covers frames of 17, 18, 19, 36 and 50 bits, wrong keys, every route in and out of test mode, frames split by CSN, SCK edges with CSN high, every code of G2 G1 G0 in and out of test mode, codes stepping through their values while frames arrive, RSTN in test mode, and 400 random frames with random codes from a fixed seed. Rejected frames are sent in both ranges and in test mode, and each must also leave every output as it was when CSN fell. The reset test starts with unknown flip-flops, pulls RSTN low after time zero and counts unknown output bits over every code. In the sign-off run this is the logic bench, which also checks that the testctl of the transistor benches is the conversion of the netlist it simulated. A planted fault (tests/faults/frame_check_off_by_one.patch) sets the frame flag on the 19th bit in place of the 18th, so that 18-bit frames never commit and 19-bit ones do, and the logic bench must fail on it.

`make flow` runs the stock OpenROAD flow (flow/run.sh) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, derates of 0.95 and 1.05, and a hold margin of 0.1 ns. Until subunity is drawn, the constraints load BYP with four times a GSEL line's 0.05 pF, for the two series gates of its T-switch, each twice as wide as a gain gate, and RFEN and RSEL with 0.05 pF each. It prints the routing DRC errors, antenna violations and design-rule violations, and the worst setup and hold slack over both corners, from the flow's report and from flow/corners.tcl on the routed design with its parasitics. The flow's own LVS target fails as installed, so LVS of the logic is not taken from it. Its synthesis is the stock script with one change (flow/synth.tcl): ABC is named through scripts/abc_fresh.sh, so that Yosys starts it afresh with a script file for each call. Yosys otherwise keeps one ABC process and waits on a pipe for its prompt, and in a CI run under full load both waited on each other until the bench timed out after 30 minutes. syn/testctl.ys does the same.

| Figure | Value | Where | Run |
|---|---|---|---|
| cells after synthesis | 59, of which 11 flip-flops | syn/testctl.ys | `make netlists` |
| logic.failures | 0 | RTL and netlist | `make logic` |
| logic.unknown_outputs | 0 | RTL and netlist | `make logic` |
| flow.violations | 0 | | `make flow` |
| flow.setup_slack_ns | 13.47 ns | slow, 14.38 ns at fast | `make flow` |
| flow.hold_slack_ns | 0.29 ns | fast and the flow report, 0.99 ns at slow | `make flow` |
| routed instances | 109 | | `make flow` |

The three commands ran one after the other at commit 2f79945 on 2026-12-26. The routed instances are the 11 flip-flops, 43 logic cells, 3 inverters, 17 repair buffers, 10 clock buffers and 25 tap cells. The earlier version, which shifted the whole frame into an 18-bit register, had 25 flip-flops and 65 cells, and the transistor benches spent most of their time in its cells. The commit path through the counter's clear that an earlier version had, with 0.49 ns of hold slack at the fast corner, is gone with the frame flag.
