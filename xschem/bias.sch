v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up, cascode and class-AB stacks, replica drive string} 160 -1600 0 0 0.4 0.4 {}
T {Beta multiplier: about 4 uA at tt from a 4:1 lvt pair in weak inversion across the res_high_po,
n UT ln 4 over 15 kOhm, so the current is PTAT over the resistor. L = 4 everywhere it is mirrored.} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MB1 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MB2 L=4 W=100 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 470 30 0 1 {name=l7 lab=NR}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 0 0 {name=RB L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=NR}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 0 0 0 {name=MB3 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 -30 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 930 0 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 970 30 0 1 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 970 0 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MB4 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l19 lab=VDD}
T {Start-up: two plain pfet_01v8 at L = 20 in series pull SU up by about 0.3 uA. With no bias current MSU3 pulls
VBP down and VBN up. Once VBN is up, MSU2 holds SU within 30 mV of VSS and MSU3 is off (fA of leakage).} 140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MSU1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 220 430 0 1 {name=l22 lab=SUA}
C {devices/lab_pin.sym} 220 400 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 400 0 0 {name=MSU4 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 370 0 1 {name=l24 lab=SUA}
C {devices/lab_pin.sym} 430 400 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 470 430 0 1 {name=l26 lab=SU}
C {devices/lab_pin.sym} 470 400 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MSU2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l28 lab=SU}
C {devices/lab_pin.sym} 680 400 0 0 {name=l29 lab=VBN}
C {devices/lab_pin.sym} 720 430 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 400 0 0 {name=MSU3 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 370 0 1 {name=l32 lab=VBP}
C {devices/lab_pin.sym} 930 400 0 0 {name=l33 lab=SU}
C {devices/lab_pin.sym} 970 430 0 1 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 970 400 0 1 {name=l35 lab=VSS}
T {Cascode gates: a PTAT drop s = IREF x 38 to 44 kOhm (0.14 to 0.20 V) from the rail, then a replica of the cascode
at its own density. The sources and sinks then sit s from their rail, which tracks their weak-inversion VDSAT.} 140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MCN1 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 180 800 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 220 830 0 1 {name=l38 lab=VCN}
C {devices/lab_pin.sym} 220 800 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 800 0 0 {name=MCN2 L=1 W=10.6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 770 0 1 {name=l40 lab=VCN}
C {devices/lab_pin.sym} 430 800 0 0 {name=l41 lab=VCN}
C {devices/lab_pin.sym} 470 830 0 1 {name=l42 lab=NCN}
C {devices/lab_pin.sym} 470 800 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 800 0 0 {name=RCN L=37.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l44 lab=NCN}
C {devices/lab_pin.sym} 700 830 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 680 800 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 800 0 0 {name=MCP1 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 770 0 1 {name=l47 lab=VCP}
C {devices/lab_pin.sym} 930 800 0 0 {name=l48 lab=VBN}
C {devices/lab_pin.sym} 970 830 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 970 800 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MCP2 L=1 W=28 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l51 lab=NCP}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l52 lab=VCP}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l53 lab=VCP}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 800 0 0 {name=RCP L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1450 770 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1450 830 0 1 {name=l56 lab=NCP}
C {devices/lab_pin.sym} 1430 800 0 0 {name=l57 lab=VSS}
T {Translinear stacks at IREF: MFP1 and MFN1 are about 1/19 of the output devices, MFP2 and MFN2 copy the floating pair
at its density. MFP2 sits in its own n-well on NFP, so the PMOS stack fits 1.62 V at ss_cold.
MFQ1 copies a summing source, so the floating current source MF1 carries half the branch.} 140 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MFP1 L=0.5 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l59 lab=NFP}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l60 lab=NFP}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 1200 0 0 {name=MFP2 L=0.5 W=14.2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1170 0 1 {name=l62 lab=NFP}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l63 lab=VFP}
C {devices/lab_pin.sym} 470 1230 0 1 {name=l64 lab=VFP}
C {devices/lab_pin.sym} 470 1200 0 1 {name=l65 lab=NFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=MFP3 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l66 lab=VFP}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l67 lab=VBN}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 1200 0 0 {name=MFQ1 L=5 W=71 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 1170 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 930 1200 0 0 {name=l71 lab=NFQ}
C {devices/lab_pin.sym} 970 1230 0 1 {name=l72 lab=NFQ}
C {devices/lab_pin.sym} 970 1200 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MFQ2 L=0.5 W=14.2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l74 lab=NFQ}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l75 lab=VFQ}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l76 lab=VFQ}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l77 lab=NFQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 1200 0 0 {name=MFQ3 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 1170 0 1 {name=l78 lab=VFQ}
C {devices/lab_pin.sym} 1430 1200 0 0 {name=l79 lab=VBN}
C {devices/lab_pin.sym} 1470 1230 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1470 1200 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=MFN3 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l83 lab=VBP}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l84 lab=VFN}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 1200 0 0 {name=MFN2 L=1 W=1.06 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 1170 0 1 {name=l86 lab=VFN}
C {devices/lab_pin.sym} 1930 1200 0 0 {name=l87 lab=VFN}
C {devices/lab_pin.sym} 1970 1230 0 1 {name=l88 lab=NFN}
C {devices/lab_pin.sym} 1970 1200 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=MFN1 L=0.5 W=3.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l90 lab=NFN}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l91 lab=NFN}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l93 lab=VSS}
T {Replica drive string across VDD, about 5 uA, all 1.41 um wide: at 0.35 um the mismatch of RS2 and RS4 and of their contact heads
was the largest term of the gm error at the ends. VLDM is about 30 mV across RS4 and 2 % less across RS2: at 50 mV the
replicas' compression changes with their inversion level and reads as gm error. The smaller N drive weights the N
reference down, which levels the P-only end against mid-supply (a few % high with equal drives). N replicas near 0.6 VDD, P near 0.3 VDD.} 140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1800 0 0 {name=RS1 L=558.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1770 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l95 lab=VRNH}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 450 1800 0 0 {name=RS2 L=22.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 1770 0 1 {name=l97 lab=VRNH}
C {devices/lab_pin.sym} 450 1830 0 1 {name=l98 lab=VRNL}
C {devices/lab_pin.sym} 430 1800 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 1800 0 0 {name=RS3 L=392.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1770 0 1 {name=l100 lab=VRNL}
C {devices/lab_pin.sym} 700 1830 0 1 {name=l101 lab=VRPH}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 950 1800 0 0 {name=RS4 L=22.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 1770 0 1 {name=l103 lab=VRPH}
C {devices/lab_pin.sym} 950 1830 0 1 {name=l104 lab=VRPL}
C {devices/lab_pin.sym} 930 1800 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1800 0 0 {name=RS5 L=412.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l106 lab=VRPL}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l108 lab=VSS}
T {Estimated wire loads of the bias lines, about 50 fF} 140 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2200 0 0 {name=CWBP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2170 0 1 {name=l109 lab=VBP}
C {devices/lab_pin.sym} 200 2230 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 2200 0 0 {name=CWBN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 2170 0 1 {name=l111 lab=VBN}
C {devices/lab_pin.sym} 450 2230 0 1 {name=l112 lab=VSS}
C {devices/iopin.sym} -200 -1500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -1460 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -200 -1420 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -200 -1380 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -200 -1340 0 0 {name=p5 lab=VCN}
C {devices/opin.sym} -200 -1300 0 0 {name=p6 lab=VCP}
C {devices/opin.sym} -200 -1260 0 0 {name=p7 lab=VFN}
C {devices/opin.sym} -200 -1220 0 0 {name=p8 lab=VFP}
C {devices/opin.sym} -200 -1180 0 0 {name=p9 lab=VFQ}
C {devices/opin.sym} -200 -1140 0 0 {name=p10 lab=VRNH}
C {devices/opin.sym} -200 -1100 0 0 {name=p11 lab=VRNL}
C {devices/opin.sym} -200 -1060 0 0 {name=p12 lab=VRPH}
C {devices/opin.sym} -200 -1020 0 0 {name=p13 lab=VRPL}
