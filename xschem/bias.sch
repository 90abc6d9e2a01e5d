v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up, cascode and class-AB stacks, replica bias string} 160 -1000 0 0 0.4 0.4 {}
T {Beta multiplier: 4 uA from a 4:1 lvt pair in weak inversion
across the res_high_po, about n UT ln 4 = 50 mV over 15 kOhm.
L = 4 everywhere it is mirrored, for matching and 1/f.} 140 -320 0 0 0.2 0.2 {}
T {Start-up: MSU1 is a weak always-on pull-up. With no bias current
SU rises and MSU3 pulls VBP down and VBN up. Once VBN is up,
MSU2 holds SU low and MSU3 turns off.} 740 -320 0 0 0.2 0.2 {}
T {Cascode bias: 4 uA into weak diodes (2/4 and 3/4),
a VGS above the sinks and below the sources} 1140 -820 0 0 0.2 0.2 {}
T {Translinear class-AB stacks at 4 uA: MFP1 and MFN1 are about 1/18 of the
output devices, MFP2 and MFN2 copy the floating pair. MFP2 in its own
n-well on NFP, so the stack needs 1.56 V at ss_cold.} 1540 -820 0 0 0.2 0.2 {}
T {Replica bias string across VDD, about 10 uA.
VLDM is about 25 mV across RS2 and RS4. At 48 mV the N
transconductors compressed far more than the P ones.
N replicas near 0.46 VDD, P replicas near 0.39 VDD.} 2140 -820 0 0 0.2 0.2 {}
T {Estimated wire loads of the bias lines, about 50 fF} 2340 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -760 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -200 -720 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -200 -680 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -200 -640 0 0 {name=p5 lab=VCN}
C {devices/opin.sym} -200 -600 0 0 {name=p6 lab=VCP}
C {devices/opin.sym} -200 -560 0 0 {name=p7 lab=VFN}
C {devices/opin.sym} -200 -520 0 0 {name=p8 lab=VFP}
C {devices/opin.sym} -200 -480 0 0 {name=p9 lab=VRNH}
C {devices/opin.sym} -200 -440 0 0 {name=p10 lab=VRNL}
C {devices/opin.sym} -200 -400 0 0 {name=p11 lab=VRPH}
C {devices/opin.sym} -200 -360 0 0 {name=p12 lab=VRPL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MB1 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MB2 L=4 W=100 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=NR}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -200 0 0 {name=RB L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l9 lab=NR}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=MB3 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=MB4 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -700 0 0 {name=MSU1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l22 lab=SU}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MSU2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l24 lab=SU}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MSU3 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l28 lab=VBP}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l29 lab=SU}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l30 lab=VBN}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=MCN1 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l34 lab=VCN}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MCN2 L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l36 lab=VCN}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l37 lab=VCN}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=MCP1 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l40 lab=VCP}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -700 0 0 {name=MCP2 L=4 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l45 lab=VCP}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l46 lab=VCP}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=MFP1 L=0.5 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l49 lab=NFP}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l50 lab=NFP}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -450 0 0 {name=MFP2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l52 lab=NFP}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l53 lab=VFP}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l54 lab=VFP}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l55 lab=NFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MFP3 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l56 lab=VFP}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l57 lab=VBN}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -700 0 0 {name=MFN3 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l61 lab=VBP}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l62 lab=VFN}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -450 0 0 {name=MFN2 L=1 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l64 lab=VFN}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l65 lab=VFN}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l66 lab=NFN}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -200 0 0 {name=MFN1 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l68 lab=NFN}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l69 lab=NFN}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -700 0 0 {name=RS1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -730 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 2200 -670 0 1 {name=l73 lab=VRNH}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -600 0 0 {name=RS2 L=1.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -630 0 1 {name=l75 lab=VRNH}
C {devices/lab_pin.sym} 2200 -570 0 1 {name=l76 lab=VRNL}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -500 0 0 {name=RS3 L=9.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -530 0 1 {name=l78 lab=VRNL}
C {devices/lab_pin.sym} 2200 -470 0 1 {name=l79 lab=VRPH}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -400 0 0 {name=RS4 L=1.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -430 0 1 {name=l81 lab=VRPH}
C {devices/lab_pin.sym} 2200 -370 0 1 {name=l82 lab=VRPL}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -300 0 0 {name=RS5 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l84 lab=VRPL}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -450 0 0 {name=CWBP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -480 0 1 {name=l87 lab=VBP}
C {devices/lab_pin.sym} 2400 -420 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -200 0 0 {name=CWBN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l89 lab=VBN}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l90 lab=VSS}
