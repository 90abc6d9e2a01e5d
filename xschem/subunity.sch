v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain range below unity: INA selector, RIN and RF with their gates} -1900 -1700 0 0 0.5 0.5 {}
T {INA selector} -1000 -1180 0 0 0.3 0.3 {}
T {Bypass, a T-switch from INP to INA
MBN1 40/0.15 (nf 8) and MBP1 120/0.5 (nf 24) on INP, MBN2 32/0.15 (nf 8) and MBP2 64/0.35 (nf 16) on INA.
The two gates in series reach 718 Ohm at ss_cold, INP = 0.88 V, against the 1 kOhm limit.
In the second range MBP1 holds off INP at VDD-0.1 V with 0.1 V of gate drive. At ff_hot it leaks
94 nA into byp_mid at 0.5 um, and would leak 1.3 uA at 0.35 um. The inner gate has VREF on both
sides when open, so it keeps short channels.} -1100 -1330 0 0 0.2 0.2 {}
T {MBM 1/0.5, an nfet alone
It conducts only at VREF. It holds byp_mid
0.6 mV above VREF against MBP1 at ff_hot,
INP at VDD-0.1 V. In the first range it has
INP - VREF across it and leaks under 0.01 nA.} -1600 -960 0 0 0.2 0.2 {}
T {MVR 32/0.25 (nf 8), the VREF gate, an nfet alone
At VREF the nfet carries nearly all of a gate's
current (a pfet of the same size adds 8 % at ss_cold),
and MVR is 386 Ohm at ss_cold. In the first range INA
follows INP, and a pfet here would leak tens of nA
into VREF at ff_hot with INP near VDD. The nfet's gate
stays 0.1 V or more below its lower terminal.} -1600 -760 0 0 0.2 0.2 {}
T {Input resistor RIN and its tap gates} -220 -1180 0 0 0.3 0.3 {}
T {Feedback resistor RF, its gate and CF} 400 -1180 0 0 0.3 0.3 {}
T {Estimated wire loads} 1400 -560 0 0 0.3 0.3 {}
T {Local inverter} 1400 -200 0 0 0.3 0.3 {}
T {RIN
Sixteen res_high_po_2p85 units of L = 535 um, 61 kOhm each at tt, the unit of RF too.
rinK sits K units below INP. The taps at 2, 4, 8 and 16 units give -1/2, -1/4, -1/8 and -1/16.
RF is 61 rather than 50 kOhm, so the input resistance at -1/2 stays above 100 kOhm at ff_hot
with -20 C (102.6 kOhm), where res_high_po is 16 % low. At 2.85 um the worst ratio error of 30 seeds is 0.22 %.} 380 -740 0 0 0.2 0.2 {}
T {Tap gates and MF
Fingers of nfet_01v8_lvt 2/0.5, 8, 4, 2 and 1 of them from -1/2 to -1/16 and 16 in MF, so each gate
is the same share of its path (0.8 % at ss_cold) and the share cancels in the ratio. The gates sit at
INN, which the loop holds at VREF in the second range, where an nfet alone conducts. Without a pfet
nothing leaks from an upstream tap near VDD into INN at -1/16, where the signal current is under 1 uA.
At VREF and ss_cold an nfet conducts about as well at L = 0.5 um as at 0.15 um, and matches better.} 380 -560 0 0 0.2 0.2 {}
T {RF and CF
RF is one RIN unit, and MF is 484 Ohm at ss_cold.
CF is two 25 x 25 um MIMs (MF = 2), 2.5 pF at tt, with
the bottom plate on OUT. It cancels the pole that RF
parallel RIN makes with the pairs' capacitance at INN.
In a loop-gain run at ff_hot and -1/16 the phase margin
was 28 deg without CF, 59 deg at 1.8 pF and 65 deg with
this value. Across RF alone, CF leaves OUT when MF opens.} 960 -1140 0 0 0.2 0.2 {}
T {C_inp, C_inn and C_out 3.2 x 3.2 um (22 fF), C_ina 4.5 x 4.5 um
(43 fF), since INA and INN run to the input pairs. They go
when the block is drawn.} 1400 -320 0 0 0.2 0.2 {}
T {lvt with long channels, as in testmux. Only the
bypass pfets need a complement, and byp_b also
closes MVR and MBM in the second range.} 1400 80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1900 -1100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1900 -1070 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -1900 -1040 0 0 {name=p3 lab=INA}
C {devices/opin.sym} -1900 -1010 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -1900 -980 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -1900 -950 0 0 {name=p6 lab=BYP}
C {devices/ipin.sym} -1900 -920 0 0 {name=p7 lab=RFEN}
C {devices/ipin.sym} -1900 -890 0 0 {name=p8 lab=RSEL3}
C {devices/ipin.sym} -1900 -860 0 0 {name=p9 lab=RSEL2}
C {devices/ipin.sym} -1900 -830 0 0 {name=p10 lab=RSEL1}
C {devices/ipin.sym} -1900 -800 0 0 {name=p11 lab=RSEL0}
C {devices/iopin.sym} -1900 -770 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -1900 -740 0 0 {name=p13 lab=VSS}
C {devices/lab_pin.sym} -1000 -1100 0 0 {name=l1 sig_type=std_logic lab=INP}
N -1000 -1100 -780 -1100 {lab=INP}
N -780 -1100 -780 -1030 {lab=INP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -1000 0 0 {name=MBN1 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 -1000 0 0 {name=MBP1 L=0.5 W=120 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -820 -1000 0 0 {name=l2 sig_type=std_logic lab=BYP}
C {devices/lab_pin.sym} -780 -1000 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -660 -1000 0 0 {name=l4 sig_type=std_logic lab=byp_b}
C {devices/lab_pin.sym} -620 -1000 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -780 -1030 -620 -1030 {lab=INP}
N -780 -970 -620 -970 {lab=byp_mid}
N -780 -970 -780 -920 {lab=byp_mid}
N -780 -920 -780 -860 {lab=byp_mid}
C {devices/lab_wire.sym} -780 -940 0 0 {name=l6 sig_type=std_logic lab=byp_mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -980 -890 0 0 {name=MBM L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1000 -890 0 0 {name=l7 sig_type=std_logic lab=byp_b}
C {devices/lab_pin.sym} -960 -890 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -960 -920 -780 -920 {lab=byp_mid}
C {devices/lab_pin.sym} -960 -860 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -830 0 0 {name=MBN2 L=0.15 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 -830 0 0 {name=MBP2 L=0.35 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -820 -830 0 0 {name=l10 sig_type=std_logic lab=BYP}
C {devices/lab_pin.sym} -780 -830 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -660 -830 0 0 {name=l12 sig_type=std_logic lab=byp_b}
C {devices/lab_pin.sym} -620 -830 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -780 -860 -620 -860 {lab=byp_mid}
N -780 -800 -620 -800 {lab=INA}
N -780 -800 -780 -720 {lab=INA}
N -780 -720 -780 -620 {lab=INA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -980 -690 0 0 {name=MVR L=0.25 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1000 -690 0 0 {name=l14 sig_type=std_logic lab=byp_b}
C {devices/lab_pin.sym} -960 -690 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -960 -720 -780 -720 {lab=INA}
C {devices/lab_pin.sym} -960 -660 0 1 {name=l16 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -780 -620 0 1 {name=l17 sig_type=std_logic lab=INA}
N -780 -1100 -160 -1100 {lab=INP}
N -160 -1100 -160 -1070 {lab=INP}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -1040 0 0 {name=RI1 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -1040 0 0 {name=l18 sig_type=std_logic lab=VSS}
N -160 -1010 -160 -990 {lab=rin1}
C {devices/lab_wire.sym} -160 -1000 0 0 {name=l19 sig_type=std_logic lab=rin1}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -960 0 0 {name=RI2 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -960 0 0 {name=l20 sig_type=std_logic lab=VSS}
N -160 -930 -160 -920 {lab=rin2}
N -160 -920 -160 -910 {lab=rin2}
N -160 -920 120 -920 {lab=rin2}
C {devices/lab_wire.sym} -100 -920 0 0 {name=l21 sig_type=std_logic lab=rin2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -950 0 0 {name=MT2 L=0.5 W=16 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -950 0 0 {name=l22 sig_type=std_logic lab=RSEL0}
C {devices/lab_pin.sym} 120 -950 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 120 -980 260 -980 {lab=INN}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -880 0 0 {name=RI3 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -880 0 0 {name=l24 sig_type=std_logic lab=VSS}
N -160 -850 -160 -830 {lab=rin3}
C {devices/lab_wire.sym} -160 -840 0 0 {name=l25 sig_type=std_logic lab=rin3}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -800 0 0 {name=RI4 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -800 0 0 {name=l26 sig_type=std_logic lab=VSS}
N -160 -770 -160 -760 {lab=rin4}
N -160 -760 -160 -750 {lab=rin4}
N -160 -760 120 -760 {lab=rin4}
C {devices/lab_wire.sym} -100 -760 0 0 {name=l27 sig_type=std_logic lab=rin4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -790 0 0 {name=MT4 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -790 0 0 {name=l28 sig_type=std_logic lab=RSEL1}
C {devices/lab_pin.sym} 120 -790 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 120 -820 260 -820 {lab=INN}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -720 0 0 {name=RI5 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -720 0 0 {name=l30 sig_type=std_logic lab=VSS}
N -160 -690 -160 -670 {lab=rin5}
C {devices/lab_wire.sym} -160 -680 0 0 {name=l31 sig_type=std_logic lab=rin5}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -640 0 0 {name=RI6 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -640 0 0 {name=l32 sig_type=std_logic lab=VSS}
N -160 -610 -160 -590 {lab=rin6}
C {devices/lab_wire.sym} -160 -600 0 0 {name=l33 sig_type=std_logic lab=rin6}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -560 0 0 {name=RI7 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -560 0 0 {name=l34 sig_type=std_logic lab=VSS}
N -160 -530 -160 -510 {lab=rin7}
C {devices/lab_wire.sym} -160 -520 0 0 {name=l35 sig_type=std_logic lab=rin7}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -480 0 0 {name=RI8 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l36 sig_type=std_logic lab=VSS}
N -160 -450 -160 -440 {lab=rin8}
N -160 -440 -160 -430 {lab=rin8}
N -160 -440 120 -440 {lab=rin8}
C {devices/lab_wire.sym} -100 -440 0 0 {name=l37 sig_type=std_logic lab=rin8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -470 0 0 {name=MT8 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -470 0 0 {name=l38 sig_type=std_logic lab=RSEL2}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 120 -500 260 -500 {lab=INN}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -400 0 0 {name=RI9 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l40 sig_type=std_logic lab=VSS}
N -160 -370 -160 -350 {lab=rin9}
C {devices/lab_wire.sym} -160 -360 0 0 {name=l41 sig_type=std_logic lab=rin9}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -320 0 0 {name=RI10 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -320 0 0 {name=l42 sig_type=std_logic lab=VSS}
N -160 -290 -160 -270 {lab=rin10}
C {devices/lab_wire.sym} -160 -280 0 0 {name=l43 sig_type=std_logic lab=rin10}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -240 0 0 {name=RI11 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -240 0 0 {name=l44 sig_type=std_logic lab=VSS}
N -160 -210 -160 -190 {lab=rin11}
C {devices/lab_wire.sym} -160 -200 0 0 {name=l45 sig_type=std_logic lab=rin11}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -160 0 0 {name=RI12 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l46 sig_type=std_logic lab=VSS}
N -160 -130 -160 -110 {lab=rin12}
C {devices/lab_wire.sym} -160 -120 0 0 {name=l47 sig_type=std_logic lab=rin12}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -80 0 0 {name=RI13 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l48 sig_type=std_logic lab=VSS}
N -160 -50 -160 -30 {lab=rin13}
C {devices/lab_wire.sym} -160 -40 0 0 {name=l49 sig_type=std_logic lab=rin13}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 0 0 0 {name=RI14 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
N -160 30 -160 50 {lab=rin14}
C {devices/lab_wire.sym} -160 40 0 0 {name=l51 sig_type=std_logic lab=rin14}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 80 0 0 {name=RI15 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 80 0 0 {name=l52 sig_type=std_logic lab=VSS}
N -160 110 -160 130 {lab=rin15}
C {devices/lab_wire.sym} -160 120 0 0 {name=l53 sig_type=std_logic lab=rin15}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 160 0 0 {name=RI16 L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 160 0 0 {name=l54 sig_type=std_logic lab=VSS}
N -160 190 -160 200 {lab=rin16}
N -160 200 120 200 {lab=rin16}
C {devices/lab_wire.sym} -100 200 0 0 {name=l55 sig_type=std_logic lab=rin16}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 170 0 0 {name=MT16 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 170 0 0 {name=l56 sig_type=std_logic lab=RSEL3}
C {devices/lab_pin.sym} 120 170 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 120 140 260 140 {lab=INN}
C {devices/lab_pin.sym} 600 -1100 0 1 {name=l58 sig_type=std_logic lab=OUT}
N 600 -1100 600 -1060 {lab=OUT}
N 600 -1060 600 -1030 {lab=OUT}
N 600 -1060 820 -1060 {lab=OUT}
N 820 -1060 820 -1030 {lab=OUT}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -1000 0 0 {name=RF L=535 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -1000 2 0 {name=CF model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
N 600 -970 600 -940 {lab=rf_foot}
N 820 -970 820 -940 {lab=rf_foot}
N 600 -940 820 -940 {lab=rf_foot}
N 600 -940 600 -840 {lab=rf_foot}
C {devices/lab_wire.sym} 600 -890 0 0 {name=l60 sig_type=std_logic lab=rf_foot}
N 600 -840 400 -840 {lab=rf_foot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -870 0 0 {name=MF L=0.5 W=32 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -870 0 0 {name=l61 sig_type=std_logic lab=RFEN}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 400 -900 260 -900 {lab=INN}
N 260 -980 260 -900 {lab=INN}
N 260 -900 260 -820 {lab=INN}
N 260 -820 260 -500 {lab=INN}
N 260 -500 260 140 {lab=INN}
N 260 140 260 220 {lab=INN}
C {devices/lab_pin.sym} 260 220 0 1 {name=l63 sig_type=std_logic lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -440 0 0 {name=C_inp model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
N 1420 -500 1420 -470 {lab=INP}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l64 sig_type=std_logic lab=INP}
N 1420 -410 1420 -380 {lab=VSS}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -440 0 0 {name=C_ina model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
N 1640 -500 1640 -470 {lab=INA}
C {devices/lab_pin.sym} 1640 -500 0 1 {name=l66 sig_type=std_logic lab=INA}
N 1640 -410 1640 -380 {lab=VSS}
C {devices/lab_pin.sym} 1640 -380 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -440 0 0 {name=C_inn model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
N 1860 -500 1860 -470 {lab=INN}
C {devices/lab_pin.sym} 1860 -500 0 1 {name=l68 sig_type=std_logic lab=INN}
N 1860 -410 1860 -380 {lab=VSS}
C {devices/lab_pin.sym} 1860 -380 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -440 0 0 {name=C_out model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
N 2080 -500 2080 -470 {lab=OUT}
C {devices/lab_pin.sym} 2080 -500 0 1 {name=l70 sig_type=std_logic lab=OUT}
N 2080 -410 2080 -380 {lab=VSS}
C {devices/lab_pin.sym} 2080 -380 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -100 0 0 {name=MIP L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=MIN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 1420 -100 1420 -50 {lab=BYP}
N 1420 -50 1420 0 {lab=BYP}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l76 sig_type=std_logic lab=BYP}
N 1460 -70 1460 -50 {lab=byp_b}
N 1460 -50 1460 -30 {lab=byp_b}
N 1460 -50 1540 -50 {lab=byp_b}
C {devices/lab_pin.sym} 1540 -50 0 1 {name=l77 sig_type=std_logic lab=byp_b}
