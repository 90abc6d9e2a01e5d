v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback string and gain select} -420 -1320 0 0 0.6 0.6 {}
T {String
Eight equal res_high_po_2p85 units, L = 42.65 um, 5.0 kOhm each at tt.
We use 2.85 um rather than 1.41 um for matching. In a 30-seed mismatch run
at tt the gain-8 tap ratio had a sigma of 0.44 % with 1.41 um units and
0.20 % with 2.85 um units, where the body and the head terms both shrink.
tapK sits K units above VREF.} -420 -1240 0 0 0.25 0.25 {}
T {Gain-1 gate
nfet_01v8_lvt 24/0.15 (nf 6) and pfet_01v8_lvt 50/0.5 (nf 10).
When another gain is on, OUT near VDD-0.1 leaves this pfet only 0.1 V off,
and at 0.35 um it leaked enough at ff_hot to move the gain-8 ratio by 1.1 %.
At 0.5 um the error is 0.13 %, and the wide nfet wins back the lost pfet
strength near mid-rail, so ss_cold stays at 0.86 kOhm or less.} 440 -1240 0 0 0.25 0.25 {}
T {Gain-2, 4 and 8 gates
nfet_01v8_lvt 16/0.15 (nf 4) and pfet_01v8_lvt 25/0.35 (nf 5).
These taps stay at least 0.45 V from either rail, so the short pfet leaks little.
The worst case is near mid-rail at ss_cold, where the body-raised nfet is nearly off,
and these sizes hold 0.84 kOhm there. Plain pfet_01v8 is above 1.1 V at ss_cold
and is kept out of every gate. The drain, never the larger diffusion, goes on INN.} 440 -1120 0 0 0.25 0.25 {}
T {Wire load estimates, to go once the block is drawn
C_inn (23 fF) stands for the INN line from the gates to the input pairs.
C_out (11 fF) stands for the OUT line across the block to the string top
and the gain-1 gate.} 1560 -1060 0 0 0.25 0.25 {}
T {Local inverters
Standard nfet_01v8 and pfet_01v8 at near-minimum size. They only hold a pfet
gate, and with lvt devices the off pfet of the selected inverter leaked 0.42 uA
at ff_hot. The plain pfet still has 0.5 V of overdrive at ss_cold, enough for a
static select driven from the kit-cell decoder.} 440 -180 0 0 0.25 0.25 {}
T {gain 1} 480 -800 0 0 0.3 0.3 {}
T {gain 2} 780 -800 0 0 0.3 0.3 {}
T {gain 4} 1080 -800 0 0 0.3 0.3 {}
T {gain 8} 1380 -800 0 0 0.3 0.3 {}
N 0 -770 0 -730 {lab=tap7}
N 0 -670 0 -630 {lab=tap6}
N 0 -570 0 -530 {lab=tap5}
N 0 -470 0 -430 {lab=tap4}
N 0 -370 0 -330 {lab=tap3}
N 0 -270 0 -230 {lab=tap2}
N 0 -170 0 -130 {lab=tap1}
C {devices/ipin.sym} -380 -880 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -380 -850 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -320 -820 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -380 -790 0 0 {name=p4 lab=GSEL3}
C {devices/ipin.sym} -380 -760 0 0 {name=p5 lab=GSEL2}
C {devices/ipin.sym} -380 -730 0 0 {name=p6 lab=GSEL1}
C {devices/ipin.sym} -380 -700 0 0 {name=p7 lab=GSEL0}
C {devices/iopin.sym} -380 -670 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -380 -640 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -800 0 0 {name=R8
L=42.65
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -830 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 -770 0 1 {name=l2 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -700 0 0 {name=R7
L=42.65
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l4 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -600 0 0 {name=R6
L=42.65
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l6 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -500 0 0 {name=R5
L=42.65
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l8 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -400 0 0 {name=R4
L=42.65
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l10 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -300 0 0 {name=R3
L=42.65
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l12 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -200 0 0 {name=R2
L=42.65
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l14 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -100 0 0 {name=R1
L=42.65
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l16 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -900 0 0 {name=C_out model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -930 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1700 -870 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -600 0 0 {name=C_inn model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l20 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1700 -570 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -700 0 0 {name=M1
W=24
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l22 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l23 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l24 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -550 0 0 {name=M2
W=50
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l26 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l27 sig_type=std_logic lab=gsel0_b}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l28 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l31 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l32 sig_type=std_logic lab=gsel0_b}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l34 sig_type=std_logic lab=gsel0_b}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l35 sig_type=std_logic lab=GSEL0}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -700 0 0 {name=M5
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l39 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l40 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -550 0 0 {name=M6
W=25
L=0.35
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -580 0 1 {name=l42 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l43 sig_type=std_logic lab=gsel1_b}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l44 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l47 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l48 sig_type=std_logic lab=gsel1_b}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=M8
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l50 sig_type=std_logic lab=gsel1_b}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l51 sig_type=std_logic lab=GSEL1}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -700 0 0 {name=M9
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l54 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l55 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l56 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -550 0 0 {name=M10
W=25
L=0.35
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l58 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l59 sig_type=std_logic lab=gsel2_b}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l60 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=M11
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l63 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l64 sig_type=std_logic lab=gsel2_b}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=M12
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l66 sig_type=std_logic lab=gsel2_b}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l67 sig_type=std_logic lab=GSEL2}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -700 0 0 {name=M13
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l70 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l71 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l72 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -550 0 0 {name=M14
W=25
L=0.35
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l74 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l75 sig_type=std_logic lab=gsel3_b}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l76 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -380 0 0 {name=M15
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l79 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l80 sig_type=std_logic lab=gsel3_b}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=M16
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l82 sig_type=std_logic lab=gsel3_b}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l83 sig_type=std_logic lab=GSEL3}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l85 sig_type=std_logic lab=VSS}
