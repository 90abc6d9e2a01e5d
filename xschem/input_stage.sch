v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complementary lvt input pairs folded into a cascoded summing circuit} 160 -1380 0 0 0.4 0.4 {}
T {Headroom at ss_cold: the N pair is fully on for CM above 0.60 V, the P pair below 0.94 V,
an overlap of about 340 mV. At CM = 0.1 V the P folding nodes FB1 FB2 must stay at or
below 0.6 V (0.15 V at ff_hot), so the sinks run at L = 4 with VCN from a weak diode.} 160 -1340 0 0 0.25 0.25 {}
T {N pair: 128/0.6, 77 um2 a device for 1/f and offset,
weak inversion at 11 uA. Body on TN (deep n-well).} 140 -300 0 0 0.2 0.2 {}
T {P pair: 288/1, 288 um2 a device for 1/f,
own n-well on TP.} 140 -600 0 0 0.2 0.2 {}
T {Fixed tails, 70 % of I0 = 14 uA each,
mirrored from VBN (4 uA in 25/4) and VBP (4 uA in 40/4)} 560 -300 0 0 0.2 0.2 {}
T {Summing sources 300/5 and sinks 120/5 at about 15 uA: long for output
resistance, 1500 and 600 um2 for 1/f. The sources are wide so their
saturation voltage leaves the top cascodes room at ff_hot.} 140 -900 0 0 0.2 0.2 {}
T {Cascodes at L = 1, wide for a low source impedance,
hold FT about 0.37 V below VDD and FB near 0.2 V at tt} 560 -900 0 0 0.2 0.2 {}
T {Floating current source, a copy of the class-AB pair
in output_stage, so X1 and Y1 sit where X2 and Y2 sit.
MF1 in its own n-well on X1.} 960 -900 0 0 0.2 0.2 {}
T {Estimated wire loads of INP and INN, about 20 fF each, until the core is drawn} 960 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -1080 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -200 -1040 0 0 {name=p5 lab=TN}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=TP}
C {devices/iopin.sym} -200 -960 0 0 {name=p7 lab=FT1}
C {devices/iopin.sym} -200 -920 0 0 {name=p8 lab=FT2}
C {devices/iopin.sym} -200 -880 0 0 {name=p9 lab=FB1}
C {devices/iopin.sym} -200 -840 0 0 {name=p10 lab=FB2}
C {devices/iopin.sym} -200 -800 0 0 {name=p11 lab=X1}
C {devices/iopin.sym} -200 -760 0 0 {name=p12 lab=X2}
C {devices/iopin.sym} -200 -720 0 0 {name=p13 lab=Y1}
C {devices/iopin.sym} -200 -680 0 0 {name=p14 lab=Y2}
C {devices/ipin.sym} -200 -640 0 0 {name=p15 lab=VBN}
C {devices/ipin.sym} -200 -600 0 0 {name=p16 lab=VBP}
C {devices/ipin.sym} -200 -560 0 0 {name=p17 lab=VCN}
C {devices/ipin.sym} -200 -520 0 0 {name=p18 lab=VCP}
C {devices/ipin.sym} -200 -480 0 0 {name=p19 lab=VFN}
C {devices/ipin.sym} -200 -440 0 0 {name=p20 lab=VFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MN1 L=0.6 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=FT2}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=TN}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MN2 L=0.6 W=128 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=FT1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=TN}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MNT L=4 W=88 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=TN}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=MP1 L=1 W=288 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l13 lab=TP}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l15 lab=FB2}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l16 lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MP2 L=1 W=288 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l17 lab=TP}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l19 lab=FB1}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l20 lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MPT L=4 W=140 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l23 lab=TP}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=MPS1 L=5 W=300 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l26 lab=X1}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l27 lab=FT1}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MPS2 L=5 W=300 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l30 lab=X1}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l31 lab=FT2}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=MPC1 L=1 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l33 lab=FT1}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l34 lab=VCP}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l35 lab=X1}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -800 0 0 {name=MPC2 L=1 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l37 lab=FT2}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l38 lab=VCP}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l39 lab=X2}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -800 0 0 {name=MF1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l41 lab=X1}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l42 lab=VFP}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l43 lab=Y1}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l44 lab=X1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -800 0 0 {name=MF2 L=1 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l45 lab=X1}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l46 lab=VFN}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l47 lab=Y1}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1100 0 0 {name=MNS1 L=5 W=120 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1130 0 1 {name=l49 lab=FB1}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 220 -1070 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 -1100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1100 0 0 {name=MNS2 L=5 W=120 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -1130 0 1 {name=l53 lab=FB2}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 420 -1070 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 -1100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1100 0 0 {name=MNC1 L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -1130 0 1 {name=l57 lab=Y1}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l58 lab=VCN}
C {devices/lab_pin.sym} 620 -1070 0 1 {name=l59 lab=FB1}
C {devices/lab_pin.sym} 620 -1100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1100 0 0 {name=MNC2 L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -1130 0 1 {name=l61 lab=Y2}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l62 lab=VCN}
C {devices/lab_pin.sym} 820 -1070 0 1 {name=l63 lab=FB2}
C {devices/lab_pin.sym} 820 -1100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CWP model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l65 lab=INP}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CWN model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l67 lab=INN}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l68 lab=VSS}
