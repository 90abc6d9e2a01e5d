v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complementary lvt input pairs folded into a cascoded summing circuit with gain-boosted output cascodes} -480 -1320 0 0 0.4 0.4 {}
T {Input pairs and tails} -100 -1240 0 0 0.3 0.3 {}
T {P pair 216/3, 648 um2 a device, for the same offset step as the N pair.
The long L raises VSG at ff_hot, so TP clears the folding nodes at CM = 0.1 V.
Own n-well on TP. Tail 288/8 from VBP, four times the monitor tails.} -100 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -1060 0 0 {name=MPT L=8 W=288 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 200 -1060 220 -1060 {lab=VDD}
N 220 -1060 220 -1090 {lab=VDD}
N 220 -1090 200 -1090 {lab=VDD}
N 200 -1090 200 -1120 {lab=VDD}
C {devices/lab_pin.sym} 200 -1120 0 1 {name=l1 lab=VDD}
N 160 -1060 130 -1060 {lab=VBP}
C {devices/lab_pin.sym} 130 -1060 0 0 {name=l2 lab=VBP}
N 200 -1030 200 -1010 {lab=TP}
N 200 -1010 200 -990 {lab=TP}
C {devices/lab_pin.sym} 200 -1010 0 1 {name=l3 lab=TP}
N 60 -990 200 -990 {lab=TP}
N 200 -990 340 -990 {lab=TP}
N 60 -990 60 -960 {lab=TP}
N 340 -990 340 -960 {lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -930 0 0 {name=MP1 L=3 W=216 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 60 -930 80 -930 {lab=TP}
N 80 -930 80 -960 {lab=TP}
N 80 -960 60 -960 {lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -930 0 1 {name=MP2 L=3 W=216 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 340 -930 320 -930 {lab=TP}
N 320 -930 320 -960 {lab=TP}
N 320 -960 340 -960 {lab=TP}
N 60 -900 60 -870 {lab=FB2}
C {devices/lab_pin.sym} 60 -870 0 1 {name=l4 lab=FB2}
N 340 -900 340 -870 {lab=FB1}
C {devices/lab_pin.sym} 340 -870 0 0 {name=l5 lab=FB1}
N 20 -930 20 -830 {lab=INP}
N 20 -830 20 -740 {lab=INP}
N 20 -830 -40 -830 {lab=INP}
C {devices/lab_pin.sym} -40 -830 0 0 {name=l6 lab=INP}
N 380 -930 380 -830 {lab=INN}
N 380 -830 380 -740 {lab=INN}
N 380 -830 440 -830 {lab=INN}
C {devices/lab_pin.sym} 440 -830 0 1 {name=l7 lab=INN}
N 60 -770 60 -800 {lab=FT2}
C {devices/lab_pin.sym} 60 -800 0 1 {name=l8 lab=FT2}
N 340 -770 340 -800 {lab=FT1}
C {devices/lab_pin.sym} 340 -800 0 0 {name=l9 lab=FT1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -740 0 0 {name=MN1 L=0.9 W=192 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 60 -740 80 -740 {lab=TN}
N 80 -740 80 -710 {lab=TN}
N 80 -710 60 -710 {lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -740 0 1 {name=MN2 L=0.9 W=192 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 340 -740 320 -740 {lab=TN}
N 320 -740 320 -710 {lab=TN}
N 320 -710 340 -710 {lab=TN}
N 60 -710 60 -680 {lab=TN}
N 340 -710 340 -680 {lab=TN}
N 60 -680 200 -680 {lab=TN}
N 200 -680 340 -680 {lab=TN}
N 200 -680 200 -660 {lab=TN}
N 200 -660 200 -640 {lab=TN}
C {devices/lab_pin.sym} 200 -660 0 1 {name=l10 lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -610 0 0 {name=MNT L=8 W=176 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 200 -610 220 -610 {lab=VSS}
N 220 -610 220 -580 {lab=VSS}
N 220 -580 200 -580 {lab=VSS}
N 200 -580 200 -550 {lab=VSS}
C {devices/lab_pin.sym} 200 -550 0 1 {name=l11 lab=VSS}
N 160 -610 130 -610 {lab=VBN}
C {devices/lab_pin.sym} 130 -610 0 0 {name=l12 lab=VBN}
T {N pair 192/0.9, 173 um2 a device. The offset step between the pairs
sets THD at gain 1. Weak inversion, body on TN in the deep n-well.
Tail 176/8 carries 70 % of I0, long so that the quarter copies in the
monitors match it. The loop adds the rest through TN.} -100 -500 0 0 0.2 0.2 {}
T {Summing sources and cascodes} 520 -1240 0 0 0.3 0.3 {}
T {Sources 400/5 at the branch current (24 uA at tt)
in deep weak inversion, so VSD = VDD - FT (0.14 to 0.22 V)
keeps 50 mV over VDSAT. 2000 um2 a device for 1/f.
MPC1 320/2, wide for a low VDSAT under X1 at ff_hot;
at L = 1 its VSD margin falls to 31 mV there.
MPC2 240/1 keeps the gate load of its booster low:
at 320/2 the booster's unity-gain frequency fell to
2.5 to 3.5 MHz and its slew after a full-scale step
slowed the settling at ss_cold by a third.} 520 -1200 0 0 0.2 0.2 {}
N 960 -1120 1000 -1120 {lab=VDD}
N 1000 -1120 1500 -1120 {lab=VDD}
C {devices/lab_pin.sym} 960 -1120 0 0 {name=l13 lab=VDD}
N 1000 -1100 1000 -1120 {lab=VDD}
N 1500 -1100 1500 -1120 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -1070 0 1 {name=MPS1 L=5 W=400 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1000 -1070 980 -1070 {lab=VDD}
N 980 -1070 980 -1100 {lab=VDD}
N 980 -1100 1000 -1100 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -1070 0 0 {name=MPS2 L=5 W=400 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1500 -1070 1520 -1070 {lab=VDD}
N 1520 -1070 1520 -1100 {lab=VDD}
N 1520 -1100 1500 -1100 {lab=VDD}
N 1040 -1070 1260 -1070 {lab=X1}
N 1260 -1070 1460 -1070 {lab=X1}
N 1260 -1070 1260 -1000 {lab=X1}
N 1260 -1000 1260 -880 {lab=X1}
C {devices/lab_pin.sym} 1260 -1000 0 1 {name=l14 lab=X1}
N 1000 -1040 1000 -1010 {lab=FT1}
N 1000 -1010 1000 -980 {lab=FT1}
N 1000 -1010 960 -1010 {lab=FT1}
C {devices/lab_pin.sym} 960 -1010 0 0 {name=l15 lab=FT1}
N 1500 -1040 1500 -1010 {lab=FT2}
N 1500 -1010 1500 -980 {lab=FT2}
N 1500 -1010 1540 -1010 {lab=FT2}
C {devices/lab_pin.sym} 1540 -1010 0 1 {name=l16 lab=FT2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -950 0 0 {name=MPC1 L=2 W=320 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 960 -950 930 -950 {lab=VCP}
C {devices/lab_pin.sym} 930 -950 0 0 {name=l17 lab=VCP}
N 1000 -950 1100 -950 {lab=VDD}
C {devices/lab_pin.sym} 1100 -950 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -950 0 1 {name=MPC2 L=1 W=240 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1500 -950 1400 -950 {lab=VDD}
C {devices/lab_pin.sym} 1400 -950 0 0 {name=l19 lab=VDD}
N 1500 -920 1500 -880 {lab=X2}
C {devices/lab_pin.sym} 1500 -880 0 1 {name=l20 lab=X2}
T {Floating current source} 520 -900 0 0 0.3 0.3 {}
T {A copy of MAB1 14/1 and MAB2 6/1, the class-AB
pair of output_stage, so Y1 tracks Y2. MF1 has its
own VFQ stack that replicates MPS, and its own
n-well on X1.} 520 -860 0 0 0.2 0.2 {}
N 1000 -920 1000 -880 {lab=X1}
N 1000 -880 1000 -850 {lab=X1}
N 1000 -880 1260 -880 {lab=X1}
N 1260 -880 1260 -850 {lab=X1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -820 0 0 {name=MF1 L=1 W=14 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1000 -820 1020 -820 {lab=X1}
N 1020 -820 1020 -850 {lab=X1}
N 1020 -850 1000 -850 {lab=X1}
N 960 -820 930 -820 {lab=VFQ}
C {devices/lab_pin.sym} 930 -820 0 0 {name=l21 lab=VFQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -820 0 0 {name=MF2 L=1 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1220 -820 1190 -820 {lab=VFN}
C {devices/lab_pin.sym} 1190 -820 0 0 {name=l22 lab=VFN}
N 1260 -820 1360 -820 {lab=VSS}
C {devices/lab_pin.sym} 1360 -820 0 1 {name=l23 lab=VSS}
N 1000 -790 1000 -760 {lab=Y1}
N 1260 -790 1260 -760 {lab=Y1}
N 1000 -760 1260 -760 {lab=Y1}
N 1000 -760 1000 -730 {lab=Y1}
N 1000 -730 1000 -700 {lab=Y1}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l24 lab=Y1}
T {Summing sinks and cascodes} 520 -720 0 0 0.3 0.3 {}
T {Sinks 176/5 at 24 uA, 880 um2 for 1/f, with VDS = FB
(0.15 to 0.20 V). Cascodes 120/2. The P pair's whole
tail is taken back out of FB1 and FB2 in gm_loop, so
the branch current holds over common mode.} 520 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -670 0 0 {name=MNC1 L=2 W=120 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 960 -670 930 -670 {lab=VCN}
C {devices/lab_pin.sym} 930 -670 0 0 {name=l25 lab=VCN}
N 1000 -670 1100 -670 {lab=VSS}
C {devices/lab_pin.sym} 1100 -670 0 1 {name=l26 lab=VSS}
N 1000 -640 1000 -610 {lab=FB1}
N 1000 -610 1000 -580 {lab=FB1}
N 1000 -610 960 -610 {lab=FB1}
C {devices/lab_pin.sym} 960 -610 0 0 {name=l27 lab=FB1}
N 1500 -700 1500 -740 {lab=Y2}
C {devices/lab_pin.sym} 1500 -740 0 1 {name=l28 lab=Y2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -670 0 1 {name=MNC2 L=1 W=120 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1500 -670 1400 -670 {lab=VSS}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l29 lab=VSS}
N 1500 -640 1500 -610 {lab=FB2}
N 1500 -610 1500 -580 {lab=FB2}
N 1500 -610 1540 -610 {lab=FB2}
C {devices/lab_pin.sym} 1540 -610 0 1 {name=l30 lab=FB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -550 0 1 {name=MNS1 L=5 W=176 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1000 -550 980 -550 {lab=VSS}
N 980 -550 980 -520 {lab=VSS}
N 980 -520 1000 -520 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -550 0 0 {name=MNS2 L=5 W=176 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1500 -550 1520 -550 {lab=VSS}
N 1520 -550 1520 -520 {lab=VSS}
N 1520 -520 1500 -520 {lab=VSS}
N 1040 -550 1250 -550 {lab=VBN}
N 1250 -550 1460 -550 {lab=VBN}
C {devices/lab_pin.sym} 1250 -550 0 1 {name=l31 lab=VBN}
N 1000 -520 1000 -500 {lab=VSS}
N 1500 -520 1500 -500 {lab=VSS}
N 960 -500 1000 -500 {lab=VSS}
N 1000 -500 1500 -500 {lab=VSS}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l32 lab=VSS}
T {Booster of MPC2} 1680 -1240 0 0 0.3 0.3 {}
T {FT1 and FT2 sit 0.14 to 0.22 V below VDD, so the inputs are NMOS.
Plain nfet_01v8 inputs with the body on VSS put SAP near 0.74 V at ss_cold
and leave them about 0.2 V of VDS under the P diodes. An lvt pair would
sit in triode there.
The current-mirror OTA keeps the input drains on the diodes whatever
GP2 must be, 0.79 V at ss_cold to 1.35 V at ff_hot. A five-transistor
OTA left its inputs in triode at ss_cold.
Tail 44/8 from VBN, about 4 uA at tt. The inputs are 8/4 in two fingers,
64 um2 a pair: at 2/1 their 1/f noise, through the conductance at FT2,
doubled the amplifier's input noise at 1 kHz. W/L stays 2, so gm and the
booster's unity-gain frequency stay at 8.8 to 11 MHz, above the main loop's
closed-loop bandwidth at gain 1 (2.8 to 4 MHz) and below its output
pole (16 MHz at ss_cold, from gm of the output pair over 10 pF).
MAPM1 and MAPM2 see the largest VDS difference from their diodes,
and L = 4 holds the systematic offset to 1 to 8 mV. DC gain 26 to 35 dB,
phase margin 67 to 69 degrees (scratch loop-gain deck, CM 0.9 V, OUT 0.1 V).} 2520 -1200 0 0 0.2 0.2 {}
N 1780 -1120 1920 -1120 {lab=VDD}
N 1920 -1120 2220 -1120 {lab=VDD}
N 2220 -1120 2360 -1120 {lab=VDD}
N 2360 -1120 2400 -1120 {lab=VDD}
C {devices/lab_pin.sym} 2400 -1120 0 1 {name=l33 lab=VDD}
N 1780 -1080 1780 -1120 {lab=VDD}
N 1920 -1080 1920 -1120 {lab=VDD}
N 2220 -1080 2220 -1120 {lab=VDD}
N 2360 -1080 2360 -1120 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1050 0 1 {name=MAPO1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1780 -1050 1760 -1050 {lab=VDD}
N 1760 -1050 1760 -1080 {lab=VDD}
N 1760 -1080 1780 -1080 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -1050 0 0 {name=MAPD1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1920 -1050 1940 -1050 {lab=VDD}
N 1940 -1050 1940 -1080 {lab=VDD}
N 1940 -1080 1920 -1080 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -1050 0 1 {name=MAPD2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2220 -1050 2200 -1050 {lab=VDD}
N 2200 -1050 2200 -1080 {lab=VDD}
N 2200 -1080 2220 -1080 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 -1050 0 0 {name=MAPO2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2360 -1050 2380 -1050 {lab=VDD}
N 2380 -1050 2380 -1080 {lab=VDD}
N 2380 -1080 2360 -1080 {lab=VDD}
N 1820 -1050 1850 -1050 {lab=DPA}
N 1850 -1050 1880 -1050 {lab=DPA}
N 1850 -1050 1850 -1000 {lab=DPA}
N 1850 -1000 1920 -1000 {lab=DPA}
C {devices/lab_wire.sym} 1910 -1000 0 0 {name=l34 lab=DPA}
N 1920 -1020 1920 -1000 {lab=DPA}
N 1920 -1000 1920 -970 {lab=DPA}
N 2260 -1050 2290 -1050 {lab=DPB}
N 2290 -1050 2320 -1050 {lab=DPB}
N 2290 -1050 2290 -1000 {lab=DPB}
N 2290 -1000 2220 -1000 {lab=DPB}
C {devices/lab_wire.sym} 2230 -1000 0 1 {name=l35 lab=DPB}
N 2220 -1020 2220 -1000 {lab=DPB}
N 2220 -1000 2220 -970 {lab=DPB}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -940 0 0 {name=MAP1 L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -940 0 1 {name=MAP2 L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 1880 -940 1850 -940 {lab=FT1}
C {devices/lab_pin.sym} 1850 -940 0 0 {name=l36 lab=FT1}
N 2260 -940 2290 -940 {lab=FT2}
C {devices/lab_pin.sym} 2290 -940 0 1 {name=l37 lab=FT2}
N 1920 -940 2020 -940 {lab=VSS}
C {devices/lab_pin.sym} 2020 -940 0 1 {name=l38 lab=VSS}
N 2220 -940 2120 -940 {lab=VSS}
C {devices/lab_pin.sym} 2120 -940 0 0 {name=l39 lab=VSS}
N 1920 -910 1920 -890 {lab=SAP}
N 2220 -910 2220 -890 {lab=SAP}
N 1920 -890 2070 -890 {lab=SAP}
N 2070 -890 2220 -890 {lab=SAP}
C {devices/lab_wire.sym} 2050 -890 0 0 {name=l40 lab=SAP}
N 2070 -890 2070 -870 {lab=SAP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 -840 0 0 {name=MAPT L=8 W=44 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2070 -840 2090 -840 {lab=VSS}
N 2090 -840 2090 -810 {lab=VSS}
N 2090 -810 2070 -810 {lab=VSS}
N 2070 -810 2070 -780 {lab=VSS}
C {devices/lab_pin.sym} 2070 -780 0 1 {name=l41 lab=VSS}
N 2030 -840 2000 -840 {lab=VBN}
C {devices/lab_pin.sym} 2000 -840 0 0 {name=l42 lab=VBN}
N 1540 -950 1780 -950 {lab=GP2}
C {devices/lab_wire.sym} 1720 -950 0 0 {name=l43 lab=GP2}
N 1780 -1020 1780 -950 {lab=GP2}
N 1780 -950 1780 -790 {lab=GP2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -760 0 1 {name=MAPM2 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1780 -760 1760 -760 {lab=VSS}
N 1760 -760 1760 -730 {lab=VSS}
N 1760 -730 1780 -730 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 -760 0 0 {name=MAPM1 L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2360 -760 2380 -760 {lab=VSS}
N 2380 -760 2380 -730 {lab=VSS}
N 2380 -730 2360 -730 {lab=VSS}
N 1820 -760 2290 -760 {lab=DPC}
C {devices/lab_wire.sym} 1900 -760 0 0 {name=l44 lab=DPC}
N 2290 -760 2320 -760 {lab=DPC}
N 2290 -760 2290 -800 {lab=DPC}
N 2290 -800 2360 -800 {lab=DPC}
N 2360 -1020 2360 -800 {lab=DPC}
N 2360 -800 2360 -790 {lab=DPC}
N 1780 -730 1780 -700 {lab=VSS}
N 2360 -730 2360 -700 {lab=VSS}
N 1780 -700 2360 -700 {lab=VSS}
N 2360 -700 2400 -700 {lab=VSS}
C {devices/lab_pin.sym} 2400 -700 0 1 {name=l45 lab=VSS}
T {Booster of MNC2} 1680 -640 0 0 0.3 0.3 {}
T {FB1 and FB2 sit 0.15 to 0.20 V above VSS, so the inputs are PMOS,
with their bodies on VDD. GN2 sits near 0.68 V. A five-transistor OTA
left its inputs in triode at ff_hot.
Tail 80/8 from VBP, about 3.4 uA at tt, and small inputs (4/1) for
slew, as for MPC2's booster. MNC2 is 120/1 for the same reason.
Unity gain at 11 to 15 MHz with 52 degrees of margin, DC gain 32 dB.
MANM1 and MANM2 at L = 4 for the same offset as MAPM1 and MAPM2.
The two boosters take about 15 uA at tt, of the 16 uA they may have.
The new class-AB pair of the output stage idles at 71 uA where the old
one took 80, which pays for them, so the constant-gm loop keeps its overhead.
With them the worst open-loop gain over common mode and output level
is 85 to 89 dB on the schematic core at tt, ss_cold and ff_hot.} 2520 -560 0 0 0.2 0.2 {}
N 1780 -560 2360 -560 {lab=VDD}
N 2360 -560 2400 -560 {lab=VDD}
C {devices/lab_pin.sym} 2400 -560 0 1 {name=l46 lab=VDD}
N 1780 -530 1780 -560 {lab=VDD}
N 2360 -530 2360 -560 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 1 {name=MANM2 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1780 -500 1760 -500 {lab=VDD}
N 1760 -500 1760 -530 {lab=VDD}
N 1760 -530 1780 -530 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 -500 0 0 {name=MANM1 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2360 -500 2380 -500 {lab=VDD}
N 2380 -500 2380 -530 {lab=VDD}
N 2380 -530 2360 -530 {lab=VDD}
N 1820 -500 2290 -500 {lab=DNC}
C {devices/lab_wire.sym} 1900 -500 0 0 {name=l47 lab=DNC}
N 2290 -500 2320 -500 {lab=DNC}
N 2290 -500 2290 -460 {lab=DNC}
N 2290 -460 2360 -460 {lab=DNC}
N 2360 -470 2360 -460 {lab=DNC}
N 2360 -460 2360 -240 {lab=DNC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -400 0 0 {name=MANT L=8 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2070 -400 2090 -400 {lab=VDD}
N 2090 -400 2090 -430 {lab=VDD}
N 2090 -430 2070 -430 {lab=VDD}
N 2070 -430 2070 -460 {lab=VDD}
C {devices/lab_pin.sym} 2070 -460 0 1 {name=l48 lab=VDD}
N 2030 -400 2000 -400 {lab=VBP}
C {devices/lab_pin.sym} 2000 -400 0 0 {name=l49 lab=VBP}
N 2070 -370 2070 -350 {lab=SAN}
N 1920 -350 2070 -350 {lab=SAN}
N 2070 -350 2220 -350 {lab=SAN}
C {devices/lab_wire.sym} 2050 -350 0 0 {name=l50 lab=SAN}
N 1920 -350 1920 -330 {lab=SAN}
N 2220 -350 2220 -330 {lab=SAN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=MAN1 L=1 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -300 0 1 {name=MAN2 L=1 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1920 -300 2020 -300 {lab=VDD}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l51 lab=VDD}
N 2220 -300 2120 -300 {lab=VDD}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l52 lab=VDD}
N 1880 -300 1850 -300 {lab=FB1}
C {devices/lab_pin.sym} 1850 -300 0 0 {name=l53 lab=FB1}
N 2260 -300 2290 -300 {lab=FB2}
C {devices/lab_pin.sym} 2290 -300 0 1 {name=l54 lab=FB2}
N 1920 -270 1920 -250 {lab=DNA}
N 1920 -250 1920 -240 {lab=DNA}
N 1850 -210 1850 -250 {lab=DNA}
N 1850 -250 1920 -250 {lab=DNA}
C {devices/lab_wire.sym} 1910 -250 0 0 {name=l55 lab=DNA}
N 2220 -270 2220 -250 {lab=DNB}
N 2220 -250 2220 -240 {lab=DNB}
N 2290 -210 2290 -250 {lab=DNB}
N 2290 -250 2220 -250 {lab=DNB}
C {devices/lab_wire.sym} 2230 -250 0 1 {name=l56 lab=DNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -210 0 1 {name=MANO1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1780 -210 1760 -210 {lab=VSS}
N 1760 -210 1760 -180 {lab=VSS}
N 1760 -180 1780 -180 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -210 0 0 {name=MAND1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1920 -210 1940 -210 {lab=VSS}
N 1940 -210 1940 -180 {lab=VSS}
N 1940 -180 1920 -180 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -210 0 1 {name=MAND2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2220 -210 2200 -210 {lab=VSS}
N 2200 -210 2200 -180 {lab=VSS}
N 2200 -180 2220 -180 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 -210 0 0 {name=MANO2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2360 -210 2380 -210 {lab=VSS}
N 2380 -210 2380 -180 {lab=VSS}
N 2380 -180 2360 -180 {lab=VSS}
N 1820 -210 1850 -210 {lab=DNA}
N 1850 -210 1880 -210 {lab=DNA}
N 2260 -210 2290 -210 {lab=DNB}
N 2290 -210 2320 -210 {lab=DNB}
N 1540 -670 1630 -670 {lab=GN2}
C {devices/lab_wire.sym} 1610 -670 0 0 {name=l57 lab=GN2}
N 1630 -670 1630 -390 {lab=GN2}
N 1630 -390 1780 -390 {lab=GN2}
N 1780 -470 1780 -390 {lab=GN2}
N 1780 -390 1780 -240 {lab=GN2}
N 1780 -180 1780 -150 {lab=VSS}
N 1920 -180 1920 -150 {lab=VSS}
N 2220 -180 2220 -150 {lab=VSS}
N 2360 -180 2360 -150 {lab=VSS}
N 1780 -150 1920 -150 {lab=VSS}
N 1920 -150 2220 -150 {lab=VSS}
N 2220 -150 2360 -150 {lab=VSS}
N 2360 -150 2400 -150 {lab=VSS}
C {devices/lab_pin.sym} 2400 -150 0 1 {name=l58 lab=VSS}
T {Wire-load estimates} -100 -420 0 0 0.3 0.3 {}
T {About 20 fF on each input for runs of the schematic. Not drawn.} -100 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -300 0 0 {name=CWP model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
N 40 -330 40 -350 {lab=INP}
C {devices/lab_pin.sym} 40 -350 0 1 {name=l59 lab=INP}
N 40 -270 40 -250 {lab=VSS}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -300 0 0 {name=CWN model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
N 340 -330 340 -350 {lab=INN}
C {devices/lab_pin.sym} 340 -350 0 1 {name=l61 lab=INN}
N 340 -270 340 -250 {lab=VSS}
C {devices/lab_pin.sym} 340 -250 0 1 {name=l62 lab=VSS}
C {devices/iopin.sym} -480 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -480 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -480 -1120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -480 -1080 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -480 -1040 0 0 {name=p5 lab=TN}
C {devices/iopin.sym} -480 -1000 0 0 {name=p6 lab=TP}
C {devices/iopin.sym} -480 -960 0 0 {name=p7 lab=FT1}
C {devices/iopin.sym} -480 -920 0 0 {name=p8 lab=FT2}
C {devices/iopin.sym} -480 -880 0 0 {name=p9 lab=FB1}
C {devices/iopin.sym} -480 -840 0 0 {name=p10 lab=FB2}
C {devices/iopin.sym} -480 -800 0 0 {name=p11 lab=X1}
C {devices/iopin.sym} -480 -760 0 0 {name=p12 lab=X2}
C {devices/iopin.sym} -480 -720 0 0 {name=p13 lab=Y1}
C {devices/iopin.sym} -480 -680 0 0 {name=p14 lab=Y2}
C {devices/ipin.sym} -480 -640 0 0 {name=p15 lab=VBN}
C {devices/ipin.sym} -480 -600 0 0 {name=p16 lab=VBP}
C {devices/ipin.sym} -480 -560 0 0 {name=p17 lab=VCN}
C {devices/ipin.sym} -480 -520 0 0 {name=p18 lab=VCP}
C {devices/ipin.sym} -480 -480 0 0 {name=p19 lab=VFN}
C {devices/ipin.sym} -480 -440 0 0 {name=p20 lab=VFQ}
