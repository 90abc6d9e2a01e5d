v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm loop: tail monitors, replica and reference transconductors, comparison, steering} 160 -1600 0 0 0.4 0.4 {}
T {N tail monitor: half a main device on a quarter copy of the N tail (fixed 44/8, added 16/8, the main tail's units), long for matching.
Its drain XN is held near the folding level by a flipped follower (MNA, MNB, 3.6 uA in MNI, 120/16 so its copy MRI matches it): a PMOS diode load would leave
the monitor in triode at CM = VDD - 0.1 V at ss_cold. MNB 80/8 carries the monitor current plus the follower current.} 140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MMN L=0.9 W=96 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=XN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=TNM}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=TNM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MTNM L=8 W=44 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l5 lab=TNM}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 470 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MTNMA L=8 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=TNM}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=NSH}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 0 0 0 {name=MNB L=8 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 930 0 0 0 {name=l14 lab=YN}
C {devices/lab_pin.sym} 970 30 0 1 {name=l15 lab=XN}
C {devices/lab_pin.sym} 970 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MNA L=1 W=320 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=XN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=VCP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=YN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 0 0 0 {name=MNI L=16 W=120 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l21 lab=YN}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 1470 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CYN model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l25 lab=YN}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l26 lab=VSS}
T {Copies of MNB: the N replica tail (the follower current is taken back out by MRI, so MRT1 carries the monitor current),
the tail sense VTAIL at a quarter, and the folding compensation, which gives FT1 and FT2 half the N tail each.
MRT1 and MRT2 are 8/12 in strong inversion for matching. MFC1 and MFC2 are wide, since they sit s below VDD.} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MNB2 L=8 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l28 lab=YN}
C {devices/lab_pin.sym} 220 430 0 1 {name=l29 lab=NRT}
C {devices/lab_pin.sym} 220 400 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 400 0 0 {name=MRI L=16 W=120 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 370 0 1 {name=l31 lab=NRT}
C {devices/lab_pin.sym} 430 400 0 0 {name=l32 lab=VBN}
C {devices/lab_pin.sym} 470 430 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 470 400 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MRT1 L=12 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l35 lab=NRT}
C {devices/lab_pin.sym} 680 400 0 0 {name=l36 lab=NRT}
C {devices/lab_pin.sym} 720 430 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 400 0 0 {name=MRT2 L=12 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 370 0 1 {name=l39 lab=SRN}
C {devices/lab_pin.sym} 930 400 0 0 {name=l40 lab=NRT}
C {devices/lab_pin.sym} 970 430 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 970 400 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MNB3 L=8 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l44 lab=YN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l45 lab=VTAIL}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 400 0 0 {name=MVT L=12 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 370 0 1 {name=l47 lab=VTAIL}
C {devices/lab_pin.sym} 1430 400 0 0 {name=l48 lab=VTAIL}
C {devices/lab_pin.sym} 1470 430 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1470 400 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=MNB4 L=8 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l52 lab=YN}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l53 lab=KN1}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 400 0 0 {name=MKNI L=4 W=7.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 370 0 1 {name=l55 lab=KN1}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l56 lab=VBN}
C {devices/lab_pin.sym} 1970 430 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1970 400 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MKN1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l59 lab=KN1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l60 lab=KN1}
C {devices/lab_pin.sym} 220 630 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 600 0 0 {name=MKN2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 570 0 1 {name=l63 lab=KN2}
C {devices/lab_pin.sym} 430 600 0 0 {name=l64 lab=KN1}
C {devices/lab_pin.sym} 470 630 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 470 600 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MKN3 L=4 W=50 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 680 600 0 0 {name=l68 lab=KN2}
C {devices/lab_pin.sym} 720 630 0 1 {name=l69 lab=KN2}
C {devices/lab_pin.sym} 720 600 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 600 0 0 {name=MFC1 L=4 W=400 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 570 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 930 600 0 0 {name=l72 lab=KN2}
C {devices/lab_pin.sym} 970 630 0 1 {name=l73 lab=FT1}
C {devices/lab_pin.sym} 970 600 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MFC2 L=4 W=400 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l76 lab=KN2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l77 lab=FT2}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l78 lab=VDD}
T {P tail monitor and its flipped follower (MPA, MPB, MPI), the complement of the N side.
At ff_hot and CM = 0.1 V the P tail sits only 0.42 V above VSS, so XP is held at s + 50 mV from VCN.} 140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MMP L=3 W=108 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l79 lab=TPM}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l80 lab=INP}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l81 lab=XP}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l82 lab=TPM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 1000 0 0 {name=MTPM L=8 W=72 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 970 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 430 1000 0 0 {name=l84 lab=VBP}
C {devices/lab_pin.sym} 470 1030 0 1 {name=l85 lab=TPM}
C {devices/lab_pin.sym} 470 1000 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=MTPMA L=8 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l88 lab=DSP}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l89 lab=TPM}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 1000 0 0 {name=MPB L=6 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 970 0 1 {name=l91 lab=XP}
C {devices/lab_pin.sym} 930 1000 0 0 {name=l92 lab=YP}
C {devices/lab_pin.sym} 970 1030 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 970 1000 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MPA L=1 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l95 lab=YP}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l96 lab=VCN}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l97 lab=XP}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 1000 0 0 {name=MPI L=16 W=152 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 970 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1430 1000 0 0 {name=l100 lab=VBP}
C {devices/lab_pin.sym} 1470 1030 0 1 {name=l101 lab=YP}
C {devices/lab_pin.sym} 1470 1000 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1000 0 0 {name=CYP model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l103 lab=YP}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l104 lab=VSS}
T {Copies of MPB: the P replica tail (MRQI removes the follower current) and the folding compensation of FB1 and FB2.} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=MPB2 L=6 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l105 lab=NRPT}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l106 lab=YP}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 1400 0 0 {name=MRQI L=16 W=152 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1370 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l110 lab=VBP}
C {devices/lab_pin.sym} 470 1430 0 1 {name=l111 lab=NRPT}
C {devices/lab_pin.sym} 470 1400 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=MRPT1 L=9 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l114 lab=NRPT}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l115 lab=NRPT}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 1400 0 0 {name=MRPT2 L=9 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 1370 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 930 1400 0 0 {name=l118 lab=NRPT}
C {devices/lab_pin.sym} 970 1430 0 1 {name=l119 lab=SRP}
C {devices/lab_pin.sym} 970 1400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MPB4 L=6 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l121 lab=KP1}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l122 lab=YP}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 1400 0 0 {name=MKPI L=4 W=9.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 1370 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1430 1400 0 0 {name=l126 lab=VBP}
C {devices/lab_pin.sym} 1470 1430 0 1 {name=l127 lab=KP1}
C {devices/lab_pin.sym} 1470 1400 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1400 0 0 {name=MKP1 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l130 lab=KP1}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l131 lab=KP1}
C {devices/lab_pin.sym} 1720 1400 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 1400 0 0 {name=MKP2 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 1370 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1930 1400 0 0 {name=l134 lab=KP1}
C {devices/lab_pin.sym} 1970 1430 0 1 {name=l135 lab=KP2}
C {devices/lab_pin.sym} 1970 1400 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MKP3 L=4 W=12.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l137 lab=KP2}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l138 lab=KP2}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 1600 0 0 {name=MFC3 L=4 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1570 0 1 {name=l141 lab=FB1}
C {devices/lab_pin.sym} 430 1600 0 0 {name=l142 lab=KP2}
C {devices/lab_pin.sym} 470 1630 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 470 1600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1600 0 0 {name=MFC4 L=4 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l145 lab=FB2}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l146 lab=KP2}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l148 lab=VSS}
T {Replicas (driven by -VLDM) and references (+VLDM) at the main pairs' current density and finger width, with about 3 times their L:
N 160/3 and P 144/8, about 0.38 mV of pair offset sigma each at ss_cold, or 0.9 and 1.0 % sigma of gm error at the P-only end. References at I0/4 each, N and P.} 140 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2000 0 0 {name=MRN1 L=3 W=160 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l149 lab=TA}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l150 lab=VRNL}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l151 lab=SRN}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l152 lab=SRN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 2000 0 0 {name=MRN2 L=3 W=160 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1970 0 1 {name=l153 lab=TB}
C {devices/lab_pin.sym} 430 2000 0 0 {name=l154 lab=VRNH}
C {devices/lab_pin.sym} 470 2030 0 1 {name=l155 lab=SRN}
C {devices/lab_pin.sym} 470 2000 0 1 {name=l156 lab=SRN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2000 0 0 {name=MRR1 L=3 W=160 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l157 lab=TA}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l158 lab=VRNH}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l159 lab=SRNR}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l160 lab=SRNR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 2000 0 0 {name=MRR2 L=3 W=160 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 1970 0 1 {name=l161 lab=TB}
C {devices/lab_pin.sym} 930 2000 0 0 {name=l162 lab=VRNL}
C {devices/lab_pin.sym} 970 2030 0 1 {name=l163 lab=SRNR}
C {devices/lab_pin.sym} 970 2000 0 1 {name=l164 lab=SRNR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2000 0 0 {name=MRRT L=4 W=29 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l165 lab=SRNR}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l166 lab=VBN}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 2000 0 0 {name=MRP1 L=8 W=144 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 1970 0 1 {name=l169 lab=SRP}
C {devices/lab_pin.sym} 1430 2000 0 0 {name=l170 lab=VRPL}
C {devices/lab_pin.sym} 1470 2030 0 1 {name=l171 lab=BA}
C {devices/lab_pin.sym} 1470 2000 0 1 {name=l172 lab=SRP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2000 0 0 {name=MRP2 L=8 W=144 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l173 lab=SRP}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l174 lab=VRPH}
C {devices/lab_pin.sym} 1720 2030 0 1 {name=l175 lab=BB}
C {devices/lab_pin.sym} 1720 2000 0 1 {name=l176 lab=SRP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 2000 0 0 {name=MRQ1 L=8 W=144 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 1970 0 1 {name=l177 lab=SRPR}
C {devices/lab_pin.sym} 1930 2000 0 0 {name=l178 lab=VRPL}
C {devices/lab_pin.sym} 1970 2030 0 1 {name=l179 lab=BB}
C {devices/lab_pin.sym} 1970 2000 0 1 {name=l180 lab=SRPR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=MRQ2 L=8 W=144 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l181 lab=SRPR}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l182 lab=VRPH}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l183 lab=BA}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l184 lab=SRPR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 2200 0 0 {name=MRQT L=4 W=47 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 2170 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 430 2200 0 0 {name=l186 lab=VBP}
C {devices/lab_pin.sym} 470 2230 0 1 {name=l187 lab=SRPR}
C {devices/lab_pin.sym} 470 2200 0 1 {name=l188 lab=VDD}
T {Comparison as a folded cascode: fixed top sources, a cascoded NMOS mirror at the bottom, output INT (about 2.5 pF).
The mirror is 24/10 in moderate inversion, because it carries the replicas' common-mode current, 5 to 20 uA over CM. At 48/20 its gate
capacitance took the loop's phase margin under 45 degrees, so it keeps 0.44 mV of pair sigma, 0.9 % sigma of gm at the P-only end.
VCPO and VCNC are local: TA and TB sit 0.3 V below VDD, so MCTA and MCTB have the output resistance the loop gain needs.} 140 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2600 0 0 {name=MCTA L=8 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l190 lab=VBP}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l191 lab=TA}
C {devices/lab_pin.sym} 220 2600 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 2600 0 0 {name=MCTB L=8 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 2570 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 430 2600 0 0 {name=l194 lab=VBP}
C {devices/lab_pin.sym} 470 2630 0 1 {name=l195 lab=TB}
C {devices/lab_pin.sym} 470 2600 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2600 0 0 {name=MCCA L=2 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l197 lab=TA}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l198 lab=VCPO}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l199 lab=OA}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 2600 0 0 {name=MCCB L=2 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 2570 0 1 {name=l201 lab=TB}
C {devices/lab_pin.sym} 930 2600 0 0 {name=l202 lab=VCPO}
C {devices/lab_pin.sym} 970 2630 0 1 {name=l203 lab=INT}
C {devices/lab_pin.sym} 970 2600 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2600 0 0 {name=MCBA L=10 W=24 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l205 lab=BA}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l206 lab=OA}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 2600 0 0 {name=MCBB L=10 W=24 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 2570 0 1 {name=l209 lab=BB}
C {devices/lab_pin.sym} 1430 2600 0 0 {name=l210 lab=OA}
C {devices/lab_pin.sym} 1470 2630 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1470 2600 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 2600 0 0 {name=MCNA L=4 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 2570 0 1 {name=l213 lab=OA}
C {devices/lab_pin.sym} 1680 2600 0 0 {name=l214 lab=VCNC}
C {devices/lab_pin.sym} 1720 2630 0 1 {name=l215 lab=BA}
C {devices/lab_pin.sym} 1720 2600 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 2600 0 0 {name=MCNB L=4 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 2570 0 1 {name=l217 lab=INT}
C {devices/lab_pin.sym} 1930 2600 0 0 {name=l218 lab=VCNC}
C {devices/lab_pin.sym} 1970 2630 0 1 {name=l219 lab=BB}
C {devices/lab_pin.sym} 1970 2600 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2800 0 0 {name=MVPS L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 0 1 {name=l221 lab=VCPO}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l222 lab=VBN}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 220 2800 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 2800 0 0 {name=MVPD L=2 W=56 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 2770 0 1 {name=l225 lab=NPO}
C {devices/lab_pin.sym} 430 2800 0 0 {name=l226 lab=VCPO}
C {devices/lab_pin.sym} 470 2830 0 1 {name=l227 lab=VCPO}
C {devices/lab_pin.sym} 470 2800 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2800 0 0 {name=RPO L=69.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2770 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 700 2830 0 1 {name=l230 lab=NPO}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 2800 0 0 {name=MVCS L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 2770 0 1 {name=l232 lab=VDD}
C {devices/lab_pin.sym} 930 2800 0 0 {name=l233 lab=VBP}
C {devices/lab_pin.sym} 970 2830 0 1 {name=l234 lab=VCNC}
C {devices/lab_pin.sym} 970 2800 0 1 {name=l235 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2800 0 0 {name=MVC L=2 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l236 lab=VCNC}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l237 lab=VCNC}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l238 lab=NVC}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 2800 0 0 {name=RVC L=76 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1450 2770 0 1 {name=l240 lab=NVC}
C {devices/lab_pin.sym} 1450 2830 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1430 2800 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2800 0 0 {name=CINT model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2770 0 1 {name=l243 lab=INT}
C {devices/lab_pin.sym} 1700 2830 0 1 {name=l244 lab=VSS}
T {Added current: MADD 2/4 with about 3 kOhm of degeneration, then the steering pair. The diodes carry a quarter of the main
tails' share, which keeps the steering branch current low. MTPA1 to 4 and MTNA1 to 4 repeat the monitor tails' unit:
the kit's bins split devices of one finger width but different total width, which read up to 17 % apart.} 140 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3200 0 0 {name=MADD L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3170 0 1 {name=l245 lab=SC}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l246 lab=INTG}
C {devices/lab_pin.sym} 220 3230 0 1 {name=l247 lab=SD}
C {devices/lab_pin.sym} 220 3200 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 3200 0 0 {name=RDEG L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 3170 0 1 {name=l249 lab=SD}
C {devices/lab_pin.sym} 450 3230 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 430 3200 0 0 {name=l251 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3200 0 0 {name=MSN L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3170 0 1 {name=l252 lab=DSN}
C {devices/lab_pin.sym} 680 3200 0 0 {name=l253 lab=VSTEER}
C {devices/lab_pin.sym} 720 3230 0 1 {name=l254 lab=SC}
C {devices/lab_pin.sym} 720 3200 0 1 {name=l255 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 3200 0 0 {name=MSP L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 3170 0 1 {name=l256 lab=DSP}
C {devices/lab_pin.sym} 930 3200 0 0 {name=l257 lab=VSR}
C {devices/lab_pin.sym} 970 3230 0 1 {name=l258 lab=SC}
C {devices/lab_pin.sym} 970 3200 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3200 0 0 {name=MND L=8 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3170 0 1 {name=l260 lab=VDD}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l261 lab=DSN}
C {devices/lab_pin.sym} 1220 3230 0 1 {name=l262 lab=DSN}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l263 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 3200 0 0 {name=MPD L=8 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 3170 0 1 {name=l264 lab=VDD}
C {devices/lab_pin.sym} 1430 3200 0 0 {name=l265 lab=DSP}
C {devices/lab_pin.sym} 1470 3230 0 1 {name=l266 lab=DSP}
C {devices/lab_pin.sym} 1470 3200 0 1 {name=l267 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3200 0 0 {name=MTPA1 L=8 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3170 0 1 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 1680 3200 0 0 {name=l269 lab=DSP}
C {devices/lab_pin.sym} 1720 3230 0 1 {name=l270 lab=TP}
C {devices/lab_pin.sym} 1720 3200 0 1 {name=l271 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 3200 0 0 {name=MTPA2 L=8 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 3170 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 1930 3200 0 0 {name=l273 lab=DSP}
C {devices/lab_pin.sym} 1970 3230 0 1 {name=l274 lab=TP}
C {devices/lab_pin.sym} 1970 3200 0 1 {name=l275 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3400 0 0 {name=MTPA3 L=8 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3370 0 1 {name=l276 lab=VDD}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l277 lab=DSP}
C {devices/lab_pin.sym} 220 3430 0 1 {name=l278 lab=TP}
C {devices/lab_pin.sym} 220 3400 0 1 {name=l279 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 3400 0 0 {name=MTPA4 L=8 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 3370 0 1 {name=l280 lab=VDD}
C {devices/lab_pin.sym} 430 3400 0 0 {name=l281 lab=DSP}
C {devices/lab_pin.sym} 470 3430 0 1 {name=l282 lab=TP}
C {devices/lab_pin.sym} 470 3400 0 1 {name=l283 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3400 0 0 {name=MNSC L=8 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3370 0 1 {name=l284 lab=VDD}
C {devices/lab_pin.sym} 680 3400 0 0 {name=l285 lab=DSN}
C {devices/lab_pin.sym} 720 3430 0 1 {name=l286 lab=NSH}
C {devices/lab_pin.sym} 720 3400 0 1 {name=l287 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 3400 0 0 {name=MNSH L=8 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 3370 0 1 {name=l288 lab=NSH}
C {devices/lab_pin.sym} 930 3400 0 0 {name=l289 lab=NSH}
C {devices/lab_pin.sym} 970 3430 0 1 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 970 3400 0 1 {name=l291 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3400 0 0 {name=MTNA1 L=8 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3370 0 1 {name=l292 lab=TN}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l293 lab=NSH}
C {devices/lab_pin.sym} 1220 3430 0 1 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=l295 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 3400 0 0 {name=MTNA2 L=8 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 3370 0 1 {name=l296 lab=TN}
C {devices/lab_pin.sym} 1430 3400 0 0 {name=l297 lab=NSH}
C {devices/lab_pin.sym} 1470 3430 0 1 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 1470 3400 0 1 {name=l299 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 3400 0 0 {name=MTNA3 L=8 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3370 0 1 {name=l300 lab=TN}
C {devices/lab_pin.sym} 1680 3400 0 0 {name=l301 lab=NSH}
C {devices/lab_pin.sym} 1720 3430 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 1720 3400 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 3400 0 0 {name=MTNA4 L=8 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 3370 0 1 {name=l304 lab=TN}
C {devices/lab_pin.sym} 1930 3400 0 0 {name=l305 lab=NSH}
C {devices/lab_pin.sym} 1970 3430 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 1970 3400 0 1 {name=l307 lab=VSS}
T {Fixed-tail monitors carry no added current, so the steering has no positive feedback. Each has a flipped follower.
VSTEER = 0.7 VDD + (I_FN - I_FP) x 49 kOhm against VSR = 0.7 VDD: the split is even while both fixed tails conduct.} 140 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3800 0 0 {name=MFN L=0.9 W=96 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3770 0 1 {name=l308 lab=XFN}
C {devices/lab_pin.sym} 180 3800 0 0 {name=l309 lab=INP}
C {devices/lab_pin.sym} 220 3830 0 1 {name=l310 lab=TFN}
C {devices/lab_pin.sym} 220 3800 0 1 {name=l311 lab=TFN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 3800 0 0 {name=MTFN L=8 W=44 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 3770 0 1 {name=l312 lab=TFN}
C {devices/lab_pin.sym} 430 3800 0 0 {name=l313 lab=VBN}
C {devices/lab_pin.sym} 470 3830 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 470 3800 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3800 0 0 {name=MFNB L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3770 0 1 {name=l316 lab=VDD}
C {devices/lab_pin.sym} 680 3800 0 0 {name=l317 lab=YFN}
C {devices/lab_pin.sym} 720 3830 0 1 {name=l318 lab=XFN}
C {devices/lab_pin.sym} 720 3800 0 1 {name=l319 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 3800 0 0 {name=MFNA L=1 W=192 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 3770 0 1 {name=l320 lab=XFN}
C {devices/lab_pin.sym} 930 3800 0 0 {name=l321 lab=VCP}
C {devices/lab_pin.sym} 970 3830 0 1 {name=l322 lab=YFN}
C {devices/lab_pin.sym} 970 3800 0 1 {name=l323 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3800 0 0 {name=MFNI L=4 W=30 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3770 0 1 {name=l324 lab=YFN}
C {devices/lab_pin.sym} 1180 3800 0 0 {name=l325 lab=VBN}
C {devices/lab_pin.sym} 1220 3830 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 1220 3800 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 3800 0 0 {name=MFD2 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 3770 0 1 {name=l328 lab=VDD}
C {devices/lab_pin.sym} 1430 3800 0 0 {name=l329 lab=YFN}
C {devices/lab_pin.sym} 1470 3830 0 1 {name=l330 lab=VSTEER}
C {devices/lab_pin.sym} 1470 3800 0 1 {name=l331 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 3800 0 0 {name=MFP L=3 W=108 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 3770 0 1 {name=l332 lab=TFP}
C {devices/lab_pin.sym} 1680 3800 0 0 {name=l333 lab=INP}
C {devices/lab_pin.sym} 1720 3830 0 1 {name=l334 lab=XFP}
C {devices/lab_pin.sym} 1720 3800 0 1 {name=l335 lab=TFP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 3800 0 0 {name=MTFP L=8 W=72 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 3770 0 1 {name=l336 lab=VDD}
C {devices/lab_pin.sym} 1930 3800 0 0 {name=l337 lab=VBP}
C {devices/lab_pin.sym} 1970 3830 0 1 {name=l338 lab=TFP}
C {devices/lab_pin.sym} 1970 3800 0 1 {name=l339 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4000 0 0 {name=MFPB L=6 W=24 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3970 0 1 {name=l340 lab=XFP}
C {devices/lab_pin.sym} 180 4000 0 0 {name=l341 lab=YFP}
C {devices/lab_pin.sym} 220 4030 0 1 {name=l342 lab=VSS}
C {devices/lab_pin.sym} 220 4000 0 1 {name=l343 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 4000 0 0 {name=MFPA L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 3970 0 1 {name=l344 lab=YFP}
C {devices/lab_pin.sym} 430 4000 0 0 {name=l345 lab=VCN}
C {devices/lab_pin.sym} 470 4030 0 1 {name=l346 lab=XFP}
C {devices/lab_pin.sym} 470 4000 0 1 {name=l347 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4000 0 0 {name=MFPI L=4 W=38 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3970 0 1 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 680 4000 0 0 {name=l349 lab=VBP}
C {devices/lab_pin.sym} 720 4030 0 1 {name=l350 lab=YFP}
C {devices/lab_pin.sym} 720 4000 0 1 {name=l351 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 4000 0 0 {name=MFPD2 L=6 W=24 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 3970 0 1 {name=l352 lab=VSTEER}
C {devices/lab_pin.sym} 930 4000 0 0 {name=l353 lab=YFP}
C {devices/lab_pin.sym} 970 4030 0 1 {name=l354 lab=VSS}
C {devices/lab_pin.sym} 970 4000 0 1 {name=l355 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 4000 0 0 {name=RST1 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3970 0 1 {name=l356 lab=VDD}
C {devices/lab_pin.sym} 1200 4030 0 1 {name=l357 lab=VSTEER}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l358 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 4000 0 0 {name=RST2 L=163 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1450 3970 0 1 {name=l359 lab=VSTEER}
C {devices/lab_pin.sym} 1450 4030 0 1 {name=l360 lab=VSS}
C {devices/lab_pin.sym} 1430 4000 0 0 {name=l361 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 4000 0 0 {name=RSR1 L=300.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 3970 0 1 {name=l362 lab=VDD}
C {devices/lab_pin.sym} 1700 4030 0 1 {name=l363 lab=VSR}
C {devices/lab_pin.sym} 1680 4000 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 4000 0 0 {name=RSR2 L=702 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 3970 0 1 {name=l365 lab=VSR}
C {devices/lab_pin.sym} 1950 4030 0 1 {name=l366 lab=VSS}
C {devices/lab_pin.sym} 1930 4000 0 0 {name=l367 lab=VSS}
T {Estimated wire loads of INP, VSTEER and VTAIL, about 20 fF each. INT and INTG are separate pins of core, joined in amp; the loop-gain bench breaks the loop there.} 140 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4400 0 0 {name=CWG model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 4370 0 1 {name=l368 lab=INP}
C {devices/lab_pin.sym} 200 4430 0 1 {name=l369 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 4400 0 0 {name=CWS model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 4370 0 1 {name=l370 lab=VSTEER}
C {devices/lab_pin.sym} 450 4430 0 1 {name=l371 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4400 0 0 {name=CWT model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 4370 0 1 {name=l372 lab=VTAIL}
C {devices/lab_pin.sym} 700 4430 0 1 {name=l373 lab=VSS}
C {devices/iopin.sym} -200 -1500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -1460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -1420 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -200 -1380 0 0 {name=p4 lab=TN}
C {devices/iopin.sym} -200 -1340 0 0 {name=p5 lab=TP}
C {devices/iopin.sym} -200 -1300 0 0 {name=p6 lab=FT1}
C {devices/iopin.sym} -200 -1260 0 0 {name=p7 lab=FT2}
C {devices/iopin.sym} -200 -1220 0 0 {name=p8 lab=FB1}
C {devices/iopin.sym} -200 -1180 0 0 {name=p9 lab=FB2}
C {devices/ipin.sym} -200 -1140 0 0 {name=p10 lab=VBN}
C {devices/ipin.sym} -200 -1100 0 0 {name=p11 lab=VBP}
C {devices/ipin.sym} -200 -1060 0 0 {name=p12 lab=VCN}
C {devices/ipin.sym} -200 -1020 0 0 {name=p13 lab=VCP}
C {devices/ipin.sym} -200 -980 0 0 {name=p14 lab=VRNH}
C {devices/ipin.sym} -200 -940 0 0 {name=p15 lab=VRNL}
C {devices/ipin.sym} -200 -900 0 0 {name=p16 lab=VRPH}
C {devices/ipin.sym} -200 -860 0 0 {name=p17 lab=VRPL}
C {devices/opin.sym} -200 -820 0 0 {name=p18 lab=VSTEER}
C {devices/opin.sym} -200 -780 0 0 {name=p19 lab=VTAIL}
C {devices/opin.sym} -200 -740 0 0 {name=p20 lab=INT}
C {devices/ipin.sym} -200 -700 0 0 {name=p21 lab=INTG}
