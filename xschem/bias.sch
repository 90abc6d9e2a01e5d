v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up, cascode and class-AB stacks, replica drive string} 100 -700 0 0 0.4 0.4 {}
T {Beta multiplier} 160 -420 0 0 0.3 0.3 {}
T {About 4 uA at tt from a 4:1 lvt pair in weak
inversion across RB, n UT ln 4 over 15 kOhm, so the
current is PTAT over the resistor. L = 4 wherever
it is mirrored.} 120 260 0 0 0.18 0.18 {}
T {Start-up} 580 -420 0 0 0.3 0.3 {}
T {MSU1 and MSU4, plain pfet_01v8 at L = 20,
pull SU up by about 0.3 uA. With no bias current
MSU3 pulls VBP down and VBN up. Once VBN is up,
MSU2 holds SU within 30 mV of VSS and MSU3 is off
(fA of leakage).} 560 260 0 0 0.18 0.18 {}
T {Cascode gates} 960 -420 0 0 0.3 0.3 {}
T {A PTAT drop s = IREF/2 x 77 to 89 kOhm from the rail,
then a replica of the cascode at its own density.
Both branches run at IREF/2, since they only bias gates.
The summing sources and sinks then sit s from their
rail, which tracks their weak-inversion VDSAT:
s is 0.14 V at ss_cold, 0.18 V at tt and 0.22 V
at ff_hot on the top side, and FB1 0.15 to 0.20 V.} 940 260 0 0 0.18 0.18 {}
T {Class-AB stacks} 1380 -420 0 0 0.3 0.3 {}
T {At IREF. MFP1 and MFN1 are about 1/19 of MOP and
MON. MFP2, MFQ2 and MFN2 copy the class-AB pair
MAB1 14/1 and MAB2 6/1 at its density. MFP2 and MFQ2
sit in their own n-wells on their sources, so the
PMOS stack fits 1.62 V at ss_cold (VFP 0.16 V there).
MFQ1 copies a summing source, so the floating
current source MF1 carries half the branch.} 1360 260 0 0 0.18 0.18 {}
T {Replica drive string} 1960 -420 0 0 0.3 0.3 {}
T {About 2.7 uA, all 1.41 um wide: at 0.35 um the
mismatch of RS2 and RS4 and of their contact heads was
the largest term of the gm error at the ends. VLDM is
about 30 mV across RS4 and 2 % less across RS2: at
50 mV the replicas' compression changes with their
inversion level and reads as gm error. The smaller N
drive weights the N reference down, which levels the
P-only end against mid-supply. N replicas near 0.6 VDD,
P replicas near 0.3 VDD.} 2200 -300 0 0 0.18 0.18 {}
T {Estimated bias-line
wire loads, about 50 fF} 2640 200 0 0 0.18 0.18 {}
N 220 -170 220 -100 {lab=VBN}
N 220 -100 220 40 {lab=VBN}
N 220 40 220 70 {lab=VBN}
N 180 100 160 100 {lab=VBN}
N 160 100 160 40 {lab=VBN}
N 160 40 220 40 {lab=VBN}
N 220 40 360 40 {lab=VBN}
N 360 40 360 100 {lab=VBN}
N 360 100 380 100 {lab=VBN}
N 420 -170 420 -120 {lab=VBP}
N 420 -120 420 -50 {lab=VBP}
N 420 -50 420 70 {lab=VBP}
N 380 -200 360 -200 {lab=VBP}
N 360 -200 360 -120 {lab=VBP}
N 360 -120 420 -120 {lab=VBP}
N 180 -200 160 -200 {lab=VBP}
N 160 -200 160 -120 {lab=VBP}
N 160 -120 360 -120 {lab=VBP}
N 420 130 420 150 {lab=NR}
N 420 150 420 170 {lab=NR}
N 620 -220 620 -200 {lab=SUA}
N 620 -200 620 -180 {lab=SUA}
N 620 -120 620 0 {lab=SU}
N 620 0 620 70 {lab=SU}
N 620 0 700 0 {lab=SU}
N 700 0 780 0 {lab=SU}
N 1020 -170 1020 -100 {lab=VCN}
N 1020 -100 1020 40 {lab=VCN}
N 1020 40 1020 70 {lab=VCN}
N 980 100 960 100 {lab=VCN}
N 960 100 960 40 {lab=VCN}
N 960 40 1020 40 {lab=VCN}
N 1020 130 1020 150 {lab=NCN}
N 1020 150 1020 170 {lab=NCN}
N 1220 -250 1220 -230 {lab=NCP}
N 1220 -230 1220 -210 {lab=NCP}
N 1220 -150 1220 -100 {lab=VCP}
N 1220 -100 1220 0 {lab=VCP}
N 1220 0 1220 70 {lab=VCP}
N 1180 -180 1160 -180 {lab=VCP}
N 1160 -180 1160 -100 {lab=VCP}
N 1160 -100 1220 -100 {lab=VCP}
N 1420 -220 1420 -185 {lab=NFP}
N 1420 -185 1420 -150 {lab=NFP}
N 1380 -250 1360 -250 {lab=NFP}
N 1360 -250 1360 -185 {lab=NFP}
N 1360 -185 1420 -185 {lab=NFP}
N 1420 -120 1450 -120 {lab=NFP}
N 1450 -120 1450 -185 {lab=NFP}
N 1450 -185 1420 -185 {lab=NFP}
N 1420 -90 1420 -50 {lab=VFP}
N 1420 -50 1420 0 {lab=VFP}
N 1420 0 1420 70 {lab=VFP}
N 1380 -120 1360 -120 {lab=VFP}
N 1360 -120 1360 -50 {lab=VFP}
N 1360 -50 1420 -50 {lab=VFP}
N 1620 -220 1620 -185 {lab=NFQ}
N 1620 -185 1620 -150 {lab=NFQ}
N 1580 -250 1560 -250 {lab=NFQ}
N 1560 -250 1560 -185 {lab=NFQ}
N 1560 -185 1620 -185 {lab=NFQ}
N 1620 -120 1650 -120 {lab=NFQ}
N 1650 -120 1650 -185 {lab=NFQ}
N 1650 -185 1620 -185 {lab=NFQ}
N 1620 -90 1620 -50 {lab=VFQ}
N 1620 -50 1620 0 {lab=VFQ}
N 1620 0 1620 70 {lab=VFQ}
N 1580 -120 1560 -120 {lab=VFQ}
N 1560 -120 1560 -50 {lab=VFQ}
N 1560 -50 1620 -50 {lab=VFQ}
N 1820 -170 1820 -70 {lab=VFN}
N 1820 -70 1820 -30 {lab=VFN}
N 1780 0 1760 0 {lab=VFN}
N 1760 0 1760 -70 {lab=VFN}
N 1760 -70 1820 -70 {lab=VFN}
N 1820 30 1820 60 {lab=NFN}
N 1820 60 1820 90 {lab=NFN}
N 1780 120 1760 120 {lab=NFN}
N 1760 120 1760 60 {lab=NFN}
N 1760 60 1820 60 {lab=NFN}
N 2050 -250 2050 -230 {lab=VRNH}
N 2050 -230 2050 -210 {lab=VRNH}
N 2050 -150 2050 -130 {lab=VRNL}
N 2050 -130 2050 -110 {lab=VRNL}
N 2050 -50 2050 -30 {lab=VRPH}
N 2050 -30 2050 -10 {lab=VRPH}
N 2050 50 2050 70 {lab=VRPL}
N 2050 70 2050 90 {lab=VRPL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MB3 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MB1 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l5 lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MB4 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MB2 L=4 W=100 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 100 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l9 lab=VBP}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 200 0 0 {name=RB L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 400 200 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MSU1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MSU4 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MSU2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MSU3 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l21 lab=VBN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MCN1 L=4 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MCN2 L=1 W=5.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l27 lab=VCN}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 200 0 0 {name=RCN L=76.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -280 0 0 {name=RCP L=89 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -180 0 0 {name=MCP2 L=1 W=14 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MCP1 L=4 W=12.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l33 lab=VBN}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -250 0 0 {name=MFP1 L=0.5 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -120 0 0 {name=MFP2 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=MFP3 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l39 lab=VBN}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l42 lab=VFP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -250 0 0 {name=MFQ1 L=5 W=71 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -120 0 0 {name=MFQ2 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=MFQ3 L=4 W=25 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l48 lab=VFQ}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MFN3 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l49 lab=VBP}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MFN2 L=1 W=2.12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l53 lab=VFN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 120 0 0 {name=MFN1 L=0.5 W=6.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2050 -280 0 0 {name=RS1 L=1117.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2050 -310 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 2030 -280 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2050 -230 0 1 {name=l58 lab=VRNH}
C {sky130_fd_pr/res_high_po_1p41.sym} 2050 -180 0 0 {name=RS2 L=45.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2030 -180 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2050 -130 0 1 {name=l60 lab=VRNL}
C {sky130_fd_pr/res_high_po_1p41.sym} 2050 -80 0 0 {name=RS3 L=785.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2030 -80 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2050 -30 0 1 {name=l62 lab=VRPH}
C {sky130_fd_pr/res_high_po_1p41.sym} 2050 20 0 0 {name=RS4 L=46.15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2030 20 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2050 70 0 1 {name=l64 lab=VRPL}
C {sky130_fd_pr/res_high_po_1p41.sym} 2050 120 0 0 {name=RS5 L=825.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2030 120 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2050 150 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -100 0 0 {name=CWBP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l67 lab=VBP}
C {devices/lab_pin.sym} 2700 -70 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 100 0 0 {name=CWBN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 70 0 1 {name=l69 lab=VBN}
C {devices/lab_pin.sym} 2700 130 0 1 {name=l70 lab=VSS}
C {devices/lab_wire.sym} 420 150 0 0 {name=w1 lab=NR}
C {devices/lab_wire.sym} 620 -200 0 0 {name=w2 lab=SUA}
C {devices/lab_wire.sym} 700 0 0 0 {name=w3 lab=SU}
C {devices/lab_wire.sym} 1020 150 0 0 {name=w4 lab=NCN}
C {devices/lab_wire.sym} 1220 -230 0 0 {name=w5 lab=NCP}
C {devices/lab_wire.sym} 1450 -185 0 0 {name=w6 lab=NFP}
C {devices/lab_wire.sym} 1650 -185 0 0 {name=w7 lab=NFQ}
C {devices/lab_wire.sym} 1820 60 0 0 {name=w8 lab=NFN}
C {devices/iopin.sym} 100 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -610 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 100 -580 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} 100 -550 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 100 -520 0 0 {name=p5 lab=VCN}
C {devices/opin.sym} 100 -490 0 0 {name=p6 lab=VCP}
C {devices/opin.sym} 300 -640 0 0 {name=p7 lab=VFN}
C {devices/opin.sym} 300 -610 0 0 {name=p8 lab=VFP}
C {devices/opin.sym} 300 -580 0 0 {name=p9 lab=VFQ}
C {devices/opin.sym} 300 -550 0 0 {name=p10 lab=VRNH}
C {devices/opin.sym} 300 -520 0 0 {name=p11 lab=VRNL}
C {devices/opin.sym} 300 -490 0 0 {name=p12 lab=VRPH}
C {devices/opin.sym} 300 -460 0 0 {name=p13 lab=VRPL}
