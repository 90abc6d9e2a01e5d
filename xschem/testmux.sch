v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Analog test mux: VSTEER or VTAIL to ATEST} 160 -700 0 0 0.4 0.4 {}
T {lvt gates, 12/0.15 and 30/0.35, for 1 kOhm or less over 0.1 V to VDD-0.1 V at ss_cold.
The pin carries about 100 pF of tester. VSTEER and VTAIL see only the gate's own
capacitance, and both sources sit outside the gm loop.} 160 -660 0 0 0.25 0.25 {}
T {Local inverters make the PMOS gate drive} 140 -130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=VSTEER}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=VTAIL}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=ATEST}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=TSEL1}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=TSEL0}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -500 0 0 {name=MSN L=0.15 W=12 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l1 lab=VSTEER}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l2 lab=TSEL0}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l3 lab=ATEST}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MSP L=0.35 W=30 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l5 lab=VSTEER}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l6 lab=TSEL0B}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l7 lab=ATEST}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -500 0 0 {name=MTN L=0.15 W=12 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 lab=VTAIL}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l10 lab=TSEL1}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l11 lab=ATEST}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=MTP L=0.35 W=30 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l13 lab=VTAIL}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l14 lab=TSEL1B}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l15 lab=ATEST}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=MIS0P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l18 lab=TSEL0}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l19 lab=TSEL0B}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=MIS0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l21 lab=TSEL0B}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l22 lab=TSEL0}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MIS1P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l26 lab=TSEL1}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l27 lab=TSEL1B}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 0 {name=MIS1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l29 lab=TSEL1B}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l30 lab=TSEL1}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l32 lab=VSS}
