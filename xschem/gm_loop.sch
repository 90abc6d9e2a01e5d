v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm loop: monitors, replica and reference transconductors, integrator, steering} 160 -2300 0 0 0.4 0.4 {}
T {N monitor: half a main device (64/0.6) on a quarter tail copy, fixed 22/4 plus a quarter of the
N share. Its current biases the N replica. MDN3 and MVT make VTAIL from a separate diode,
so the test pin's capacitance stays out of the loop.} 160 -330 0 0 0.2 0.2 {}
T {P monitor: half a main device (144/1) on a quarter tail copy, fixed 35/4 plus a quarter of the
P share. Its current biases the P replica.} 160 -630 0 0 0.2 0.2 {}
T {Fixed-tail monitors carry no added current, so the steering has no positive feedback.
VSTEER = 0.6 VDD + (I_FN - I_FP) x 110 kOhm, against VSR = 0.6 VDD.
The 0.6 VDD centre leaves the steering tail room for 40 uA.} 160 -930 0 0 0.2 0.2 {}
T {Replicas (driven by -VLDM) and references (+VLDM), quarter copies of the main pairs by finger count.
References at I0/4 = 5 uA each, N and P, so the target is the sum of both pairs' gm at mid-supply.
N drains sink and P drains source, so NB - NA carries gm_ref - gm_replica times VLDM.} 160 -1230 0 0 0.2 0.2 {}
T {Integrator: NA and NB are matched diodes, so the replica and reference drains sit at equal
voltages and drain-induced barrier lowering cancels. MIP1 and MIP2 give 16 uA, more than the
largest N sink, because a starved diode pulls the N drains into triode and the loop latches
at full added current. A small pair reads NB - NA onto INT (about 0.8 pF), and MCC holds MCE's drain
near the diode's, since an unequal drain voltage there is an input offset of the loop. Copying the diode
currents with plain mirrors left an offset of 0.4 uA that moved with INT, 15 % of the signal.} 160 -1530 0 0 0.2 0.2 {}
T {INT and INTG are one net in core. They are separate ports so the loop gain can be measured at a gate.} 160 -1880 0 0 0.2 0.2 {}
T {Added current: MADD 40/1 with about 7 kOhm of degeneration gives 0 to 45 uA over INT.
The steering pair divides it. Half of each share goes to its folding nodes, so the summing
branches keep their current (FT1 FT2 for N, FB1 FB2 for P).} 160 -1830 0 0 0.2 0.2 {}
T {Estimated wire loads of INP, VSTEER and VTAIL, about 20 fF each} 1340 -2130 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -2200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -2160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -2120 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -200 -2080 0 0 {name=p4 lab=TN}
C {devices/iopin.sym} -200 -2040 0 0 {name=p5 lab=TP}
C {devices/iopin.sym} -200 -2000 0 0 {name=p6 lab=FT1}
C {devices/iopin.sym} -200 -1960 0 0 {name=p7 lab=FT2}
C {devices/iopin.sym} -200 -1920 0 0 {name=p8 lab=FB1}
C {devices/iopin.sym} -200 -1880 0 0 {name=p9 lab=FB2}
C {devices/ipin.sym} -200 -1840 0 0 {name=p10 lab=VBN}
C {devices/ipin.sym} -200 -1800 0 0 {name=p11 lab=VBP}
C {devices/ipin.sym} -200 -1760 0 0 {name=p12 lab=VRNH}
C {devices/ipin.sym} -200 -1720 0 0 {name=p13 lab=VRNL}
C {devices/ipin.sym} -200 -1680 0 0 {name=p14 lab=VRPH}
C {devices/ipin.sym} -200 -1640 0 0 {name=p15 lab=VRPL}
C {devices/opin.sym} -200 -1600 0 0 {name=p16 lab=VSTEER}
C {devices/opin.sym} -200 -1560 0 0 {name=p17 lab=VTAIL}
C {devices/ipin.sym} -200 -1520 0 0 {name=p18 lab=VCP}
C {devices/opin.sym} -200 -1480 0 0 {name=p19 lab=INT}
C {devices/ipin.sym} -200 -1440 0 0 {name=p20 lab=INTG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MMN L=0.6 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=DMN}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=TNM}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=TNM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MTNM L=4 W=22 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=TNM}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MTNMA L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=TNM}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=NSH}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MDN1 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l14 lab=DMN}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l15 lab=DMN}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MDN2 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l18 lab=DMN}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l19 lab=NRT}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MRT1 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l21 lab=NRT}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l22 lab=NRT}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=MRT2 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l25 lab=SRN}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l26 lab=NRT}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MDN3 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l30 lab=DMN}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l31 lab=VTAIL}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -200 0 0 {name=MVT L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l33 lab=VTAIL}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l34 lab=VTAIL}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=MMP L=1 W=144 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l37 lab=TPM}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l38 lab=INP}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l39 lab=DMP}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l40 lab=TPM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MTPM L=4 W=35 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l43 lab=TPM}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MTPMA L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l46 lab=DSP}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l47 lab=TPM}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -500 0 0 {name=MDP1 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l49 lab=DMP}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l50 lab=DMP}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -500 0 0 {name=MDP2 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l53 lab=NRPT}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l54 lab=DMP}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=MRPT1 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l58 lab=NRPT}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l59 lab=NRPT}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=MRPT2 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l62 lab=NRPT}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l63 lab=SRP}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -800 0 0 {name=MFN L=0.6 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l65 lab=DFN}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l66 lab=INP}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l67 lab=TFN}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l68 lab=TFN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -800 0 0 {name=MTFN L=4 W=22 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l69 lab=TFN}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=MFD1 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l74 lab=DFN}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l75 lab=DFN}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -800 0 0 {name=MFD2 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l78 lab=DFN}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l79 lab=VSTEER}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -800 0 0 {name=MFP L=1 W=144 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l81 lab=TFP}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l82 lab=INP}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l83 lab=DFP}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l84 lab=TFP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -800 0 0 {name=MTFP L=4 W=35 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l86 lab=VBP}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l87 lab=TFP}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -800 0 0 {name=MFPD1 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l89 lab=DFP}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l90 lab=DFP}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -800 0 0 {name=MFPD2 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l93 lab=VSTEER}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l94 lab=DFP}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -850 0 0 {name=RST1 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -880 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1800 -820 0 1 {name=l98 lab=VSTEER}
C {devices/lab_pin.sym} 1780 -850 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -750 0 0 {name=RST2 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -780 0 1 {name=l100 lab=VSTEER}
C {devices/lab_pin.sym} 1800 -720 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1780 -750 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -850 0 0 {name=RSR1 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -880 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2000 -820 0 1 {name=l104 lab=VSR}
C {devices/lab_pin.sym} 1980 -850 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -750 0 0 {name=RSR2 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -780 0 1 {name=l106 lab=VSR}
C {devices/lab_pin.sym} 2000 -720 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1980 -750 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1100 0 0 {name=MRN1 L=0.6 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1130 0 1 {name=l109 lab=NA}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l110 lab=VRNL}
C {devices/lab_pin.sym} 220 -1070 0 1 {name=l111 lab=SRN}
C {devices/lab_pin.sym} 220 -1100 0 1 {name=l112 lab=SRN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1100 0 0 {name=MRN2 L=0.6 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -1130 0 1 {name=l113 lab=NB}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l114 lab=VRNH}
C {devices/lab_pin.sym} 420 -1070 0 1 {name=l115 lab=SRN}
C {devices/lab_pin.sym} 420 -1100 0 1 {name=l116 lab=SRN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1100 0 0 {name=MRRT L=4 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -1130 0 1 {name=l117 lab=SRNR}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l118 lab=VBN}
C {devices/lab_pin.sym} 620 -1070 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 620 -1100 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1100 0 0 {name=MRR1 L=0.6 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -1130 0 1 {name=l121 lab=NA}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l122 lab=VRNH}
C {devices/lab_pin.sym} 820 -1070 0 1 {name=l123 lab=SRNR}
C {devices/lab_pin.sym} 820 -1100 0 1 {name=l124 lab=SRNR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1100 0 0 {name=MRR2 L=0.6 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1130 0 1 {name=l125 lab=NB}
C {devices/lab_pin.sym} 980 -1100 0 0 {name=l126 lab=VRNL}
C {devices/lab_pin.sym} 1020 -1070 0 1 {name=l127 lab=SRNR}
C {devices/lab_pin.sym} 1020 -1100 0 1 {name=l128 lab=SRNR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1100 0 0 {name=MRP1 L=1 W=72 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1130 0 1 {name=l129 lab=SRP}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l130 lab=VRPH}
C {devices/lab_pin.sym} 1220 -1070 0 1 {name=l131 lab=NB}
C {devices/lab_pin.sym} 1220 -1100 0 1 {name=l132 lab=SRP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1100 0 0 {name=MRP2 L=1 W=72 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1130 0 1 {name=l133 lab=SRP}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l134 lab=VRPL}
C {devices/lab_pin.sym} 1420 -1070 0 1 {name=l135 lab=NA}
C {devices/lab_pin.sym} 1420 -1100 0 1 {name=l136 lab=SRP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1100 0 0 {name=MRQT L=4 W=50 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l138 lab=VBP}
C {devices/lab_pin.sym} 1620 -1070 0 1 {name=l139 lab=SRPR}
C {devices/lab_pin.sym} 1620 -1100 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1100 0 0 {name=MRQ1 L=1 W=72 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1130 0 1 {name=l141 lab=SRPR}
C {devices/lab_pin.sym} 1780 -1100 0 0 {name=l142 lab=VRPL}
C {devices/lab_pin.sym} 1820 -1070 0 1 {name=l143 lab=NB}
C {devices/lab_pin.sym} 1820 -1100 0 1 {name=l144 lab=SRPR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1100 0 0 {name=MRQ2 L=1 W=72 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1130 0 1 {name=l145 lab=SRPR}
C {devices/lab_pin.sym} 1980 -1100 0 0 {name=l146 lab=VRPH}
C {devices/lab_pin.sym} 2020 -1070 0 1 {name=l147 lab=NA}
C {devices/lab_pin.sym} 2020 -1100 0 1 {name=l148 lab=SRPR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1400 0 0 {name=MIP1 L=4 W=160 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1430 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l150 lab=VBP}
C {devices/lab_pin.sym} 220 -1370 0 1 {name=l151 lab=NA}
C {devices/lab_pin.sym} 220 -1400 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1400 0 0 {name=MIP2 L=4 W=160 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -1430 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 380 -1400 0 0 {name=l154 lab=VBP}
C {devices/lab_pin.sym} 420 -1370 0 1 {name=l155 lab=NB}
C {devices/lab_pin.sym} 420 -1400 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1400 0 0 {name=MIA L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -1430 0 1 {name=l157 lab=NA}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l158 lab=NA}
C {devices/lab_pin.sym} 620 -1370 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 620 -1400 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1400 0 0 {name=MIB L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -1430 0 1 {name=l161 lab=NB}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=l162 lab=NB}
C {devices/lab_pin.sym} 820 -1370 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 820 -1400 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1400 0 0 {name=MDA L=8 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1430 0 1 {name=l165 lab=INT}
C {devices/lab_pin.sym} 980 -1400 0 0 {name=l166 lab=NA}
C {devices/lab_pin.sym} 1020 -1370 0 1 {name=l167 lab=SDT}
C {devices/lab_pin.sym} 1020 -1400 0 1 {name=l168 lab=SDT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1400 0 0 {name=MDB L=8 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1430 0 1 {name=l169 lab=DCB}
C {devices/lab_pin.sym} 1180 -1400 0 0 {name=l170 lab=NB}
C {devices/lab_pin.sym} 1220 -1370 0 1 {name=l171 lab=SDT}
C {devices/lab_pin.sym} 1220 -1400 0 1 {name=l172 lab=SDT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1400 0 0 {name=MCD L=4 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1430 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1380 -1400 0 0 {name=l174 lab=DCB}
C {devices/lab_pin.sym} 1420 -1370 0 1 {name=l175 lab=DCB}
C {devices/lab_pin.sym} 1420 -1400 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1400 0 0 {name=MCE L=4 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1430 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=l178 lab=DCB}
C {devices/lab_pin.sym} 1620 -1370 0 1 {name=l179 lab=NCE}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -1400 0 0 {name=MDT L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1430 0 1 {name=l252 lab=SDT}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=l253 lab=VBN}
C {devices/lab_pin.sym} 1820 -1370 0 1 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 1820 -1400 0 1 {name=l255 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1400 0 0 {name=CINT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1430 0 1 {name=l181 lab=INT}
C {devices/lab_pin.sym} 2000 -1370 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1700 0 0 {name=MADD L=1 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1730 0 1 {name=l183 lab=SC}
C {devices/lab_pin.sym} 180 -1700 0 0 {name=l184 lab=INTG}
C {devices/lab_pin.sym} 220 -1670 0 1 {name=l185 lab=SD}
C {devices/lab_pin.sym} 220 -1700 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1700 0 0 {name=RDEG L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -1730 0 1 {name=l187 lab=SD}
C {devices/lab_pin.sym} 400 -1670 0 1 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 380 -1700 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1700 0 0 {name=MSN L=1 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -1730 0 1 {name=l190 lab=DSN}
C {devices/lab_pin.sym} 580 -1700 0 0 {name=l191 lab=VSTEER}
C {devices/lab_pin.sym} 620 -1670 0 1 {name=l192 lab=SC}
C {devices/lab_pin.sym} 620 -1700 0 1 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1700 0 0 {name=MSP L=1 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -1730 0 1 {name=l194 lab=DSP}
C {devices/lab_pin.sym} 780 -1700 0 0 {name=l195 lab=VSR}
C {devices/lab_pin.sym} 820 -1670 0 1 {name=l196 lab=SC}
C {devices/lab_pin.sym} 820 -1700 0 1 {name=l197 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1700 0 0 {name=MND L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1730 0 1 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 980 -1700 0 0 {name=l199 lab=DSN}
C {devices/lab_pin.sym} 1020 -1670 0 1 {name=l200 lab=DSN}
C {devices/lab_pin.sym} 1020 -1700 0 1 {name=l201 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1700 0 0 {name=MFC1 L=2 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1730 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1180 -1700 0 0 {name=l203 lab=DSN}
C {devices/lab_pin.sym} 1220 -1670 0 1 {name=l204 lab=FT1}
C {devices/lab_pin.sym} 1220 -1700 0 1 {name=l205 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1700 0 0 {name=MFC2 L=2 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1730 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 1380 -1700 0 0 {name=l207 lab=DSN}
C {devices/lab_pin.sym} 1420 -1670 0 1 {name=l208 lab=FT2}
C {devices/lab_pin.sym} 1420 -1700 0 1 {name=l209 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1700 0 0 {name=MNSC L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1730 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 1580 -1700 0 0 {name=l211 lab=DSN}
C {devices/lab_pin.sym} 1620 -1670 0 1 {name=l212 lab=NSH}
C {devices/lab_pin.sym} 1620 -1700 0 1 {name=l213 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -1700 0 0 {name=MNSH L=2 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1730 0 1 {name=l214 lab=NSH}
C {devices/lab_pin.sym} 1780 -1700 0 0 {name=l215 lab=NSH}
C {devices/lab_pin.sym} 1820 -1670 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 1820 -1700 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -1700 0 0 {name=MTNA L=2 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1730 0 1 {name=l218 lab=TN}
C {devices/lab_pin.sym} 1980 -1700 0 0 {name=l219 lab=NSH}
C {devices/lab_pin.sym} 2020 -1670 0 1 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 2020 -1700 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -2000 0 0 {name=MPD L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -2030 0 1 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 180 -2000 0 0 {name=l223 lab=DSP}
C {devices/lab_pin.sym} 220 -1970 0 1 {name=l224 lab=DSP}
C {devices/lab_pin.sym} 220 -2000 0 1 {name=l225 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -2000 0 0 {name=MTPA L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -2030 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 380 -2000 0 0 {name=l227 lab=DSP}
C {devices/lab_pin.sym} 420 -1970 0 1 {name=l228 lab=TP}
C {devices/lab_pin.sym} 420 -2000 0 1 {name=l229 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -2000 0 0 {name=MPSC L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -2030 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 580 -2000 0 0 {name=l231 lab=DSP}
C {devices/lab_pin.sym} 620 -1970 0 1 {name=l232 lab=NPS}
C {devices/lab_pin.sym} 620 -2000 0 1 {name=l233 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -2000 0 0 {name=MPSH L=4 W=128 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -2030 0 1 {name=l234 lab=NPS}
C {devices/lab_pin.sym} 780 -2000 0 0 {name=l235 lab=NPS}
C {devices/lab_pin.sym} 820 -1970 0 1 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 820 -2000 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -2000 0 0 {name=MFC3 L=4 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -2030 0 1 {name=l238 lab=FB1}
C {devices/lab_pin.sym} 980 -2000 0 0 {name=l239 lab=NPS}
C {devices/lab_pin.sym} 1020 -1970 0 1 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 1020 -2000 0 1 {name=l241 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -2000 0 0 {name=MFC4 L=4 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2030 0 1 {name=l242 lab=FB2}
C {devices/lab_pin.sym} 1180 -2000 0 0 {name=l243 lab=NPS}
C {devices/lab_pin.sym} 1220 -1970 0 1 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 1220 -2000 0 1 {name=l245 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -2000 0 0 {name=CWG model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -2030 0 1 {name=l246 lab=INP}
C {devices/lab_pin.sym} 1400 -1970 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -2000 0 0 {name=CWS model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -2030 0 1 {name=l248 lab=VSTEER}
C {devices/lab_pin.sym} 1600 -1970 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -2000 0 0 {name=CWT model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -2030 0 1 {name=l250 lab=VTAIL}
C {devices/lab_pin.sym} 1800 -1970 0 1 {name=l251 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1250 0 0 {name=MCC L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1280 0 1 {name=l256 lab=NCE}
C {devices/lab_pin.sym} 1580 -1250 0 0 {name=l257 lab=VCP}
C {devices/lab_pin.sym} 1620 -1220 0 1 {name=l258 lab=INT}
C {devices/lab_pin.sym} 1620 -1250 0 1 {name=l259 lab=VDD}
