v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complementary lvt input pairs folded into a cascoded summing circuit} 160 -1600 0 0 0.4 0.4 {}
T {N pair 192/0.9, 173 um2 a device: the offset step between the pairs sets THD at gain 1, weak inversion, body on TN (deep n-well).
Fixed tail 70 % of I0, 176/8 at 4.3 x IREF, long so the quarter copies in the monitors match it. The loop adds the rest through TN.} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1 L=0.9 W=192 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=FT2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=TN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MN2 L=0.9 W=192 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l5 lab=FT1}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 470 30 0 1 {name=l7 lab=TN}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MNT L=8 W=176 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=TN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VSS}
T {P pair 216/3, 648 um2 a device, for the same offset step. The long L raises VSG at ff_hot, so TP clears the folding nodes at CM = 0.1 V.
Own n-well on TP. Fixed tail 288/8 from VBP, four times the monitor tails, long for matching.} 140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MP1 L=3 W=216 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l13 lab=TP}
C {devices/lab_pin.sym} 180 400 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 220 430 0 1 {name=l15 lab=FB2}
C {devices/lab_pin.sym} 220 400 0 1 {name=l16 lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 400 0 0 {name=MP2 L=3 W=216 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 370 0 1 {name=l17 lab=TP}
C {devices/lab_pin.sym} 430 400 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 470 430 0 1 {name=l19 lab=FB1}
C {devices/lab_pin.sym} 470 400 0 1 {name=l20 lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MPT L=8 W=288 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 680 400 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 720 430 0 1 {name=l23 lab=TP}
C {devices/lab_pin.sym} 720 400 0 1 {name=l24 lab=VDD}
T {Summing sources 400/5 at the branch current (24 uA at tt): deep weak inversion, so VSD = s (VDD - FT, 0.14 to 0.20 V)
keeps 50 mV over VDSAT while VSG(MPS) - s still saturates MPC1. 2000 um2 a device for 1/f.
Cascodes 320/2: L = 2 for gain, wide for a low VDSAT under X2 = VDD - VSG(MOP) at ff_hot.} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MPS1 L=5 W=400 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 800 0 0 {name=l26 lab=X1}
C {devices/lab_pin.sym} 220 830 0 1 {name=l27 lab=FT1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 800 0 0 {name=MPS2 L=5 W=400 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 770 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 430 800 0 0 {name=l30 lab=X1}
C {devices/lab_pin.sym} 470 830 0 1 {name=l31 lab=FT2}
C {devices/lab_pin.sym} 470 800 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MPC1 L=2 W=320 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l33 lab=FT1}
C {devices/lab_pin.sym} 680 800 0 0 {name=l34 lab=VCP}
C {devices/lab_pin.sym} 720 830 0 1 {name=l35 lab=X1}
C {devices/lab_pin.sym} 720 800 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 800 0 0 {name=MPC2 L=2 W=320 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 770 0 1 {name=l37 lab=FT2}
C {devices/lab_pin.sym} 930 800 0 0 {name=l38 lab=VCP}
C {devices/lab_pin.sym} 970 830 0 1 {name=l39 lab=X2}
C {devices/lab_pin.sym} 970 800 0 1 {name=l40 lab=VDD}
T {Floating current source, a copy of the class-AB pair of output_stage at the same density.
MF1 has its own stack (VFQ) that replicates MPS, so it carries half the branch whatever X1 is. Own n-well on X1.} 140 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MF1 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l41 lab=X1}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l42 lab=VFQ}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l43 lab=Y1}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l44 lab=X1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 1200 0 0 {name=MF2 L=1 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1170 0 1 {name=l45 lab=X1}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l46 lab=VFN}
C {devices/lab_pin.sym} 470 1230 0 1 {name=l47 lab=Y1}
C {devices/lab_pin.sym} 470 1200 0 1 {name=l48 lab=VSS}
T {Summing sinks 176/5 (24 uA, 880 um2 for 1/f), VDS = s at FB. Cascodes 120/2 at VCN = s + VGS.
The P pair's whole tail is taken back out of FB1 and FB2 in gm_loop, so the branch current holds over CM.} 140 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MNS1 L=5 W=176 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l49 lab=FB1}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 1600 0 0 {name=MNS2 L=5 W=176 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1570 0 1 {name=l53 lab=FB2}
C {devices/lab_pin.sym} 430 1600 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 470 1630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 470 1600 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1600 0 0 {name=MNC1 L=2 W=120 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l57 lab=Y1}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l58 lab=VCN}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l59 lab=FB1}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 1600 0 0 {name=MNC2 L=2 W=120 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 1570 0 1 {name=l61 lab=Y2}
C {devices/lab_pin.sym} 930 1600 0 0 {name=l62 lab=VCN}
C {devices/lab_pin.sym} 970 1630 0 1 {name=l63 lab=FB2}
C {devices/lab_pin.sym} 970 1600 0 1 {name=l64 lab=VSS}
T {Estimated wire loads of INP and INN, about 20 fF each, until the core is drawn} 140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=CWP model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l65 lab=INP}
C {devices/lab_pin.sym} 200 2030 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 2000 0 0 {name=CWN model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 1970 0 1 {name=l67 lab=INN}
C {devices/lab_pin.sym} 450 2030 0 1 {name=l68 lab=VSS}
C {devices/iopin.sym} -200 -1500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -1460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -1420 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -1380 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -200 -1340 0 0 {name=p5 lab=TN}
C {devices/iopin.sym} -200 -1300 0 0 {name=p6 lab=TP}
C {devices/iopin.sym} -200 -1260 0 0 {name=p7 lab=FT1}
C {devices/iopin.sym} -200 -1220 0 0 {name=p8 lab=FT2}
C {devices/iopin.sym} -200 -1180 0 0 {name=p9 lab=FB1}
C {devices/iopin.sym} -200 -1140 0 0 {name=p10 lab=FB2}
C {devices/iopin.sym} -200 -1100 0 0 {name=p11 lab=X1}
C {devices/iopin.sym} -200 -1060 0 0 {name=p12 lab=X2}
C {devices/iopin.sym} -200 -1020 0 0 {name=p13 lab=Y1}
C {devices/iopin.sym} -200 -980 0 0 {name=p14 lab=Y2}
C {devices/ipin.sym} -200 -940 0 0 {name=p15 lab=VBN}
C {devices/ipin.sym} -200 -900 0 0 {name=p16 lab=VBP}
C {devices/ipin.sym} -200 -860 0 0 {name=p17 lab=VCN}
C {devices/ipin.sym} -200 -820 0 0 {name=p18 lab=VCP}
C {devices/ipin.sym} -200 -780 0 0 {name=p19 lab=VFN}
C {devices/ipin.sym} -200 -740 0 0 {name=p20 lab=VFQ}
