v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Analog test mux: VSTEER or VTAIL to ATEST} 160 -1140 0 0 0.4 0.4 {}
T {Each route is a T-switch. When it is off, the clamp holds the middle node at VSS, so the level
the tester puts on ATEST stops at the outer gate and its leakage goes to VSS. The inner gate only
ever sees VSTEER or VTAIL against VSS. Both routes are the same.} 160 -1090 0 0 0.25 0.25 {}
T {Inner gate
nfet_01v8_lvt 40/0.5 (nf 4) and pfet_01v8_lvt 140/2 (nf 14), drains on VSTEER.
With VSTEER at VDD-0.1 V the off pfet has only 0.1 V of reverse gate drive. At ff_hot a 0.35 um
pfet leaks about 20 nA per um there and a 2 um one 0.018 nA per um, so we pay for the long
channel with width. The 0.5 um nfet leaks about 1 % of a 0.15 um one at ff_hot and conducts
nearly as well near mid-supply.} 160 -1000 0 0 0.25 0.25 {}
T {Switched well
The two pfets of a route share an n-well (STEER_WELL, TAIL_WELL). With the route on, MSWM (MTWM) ties
the well to the middle node, which removes the body effect and gives the long pfet about 1.9 times
the conductance at 0.95 V, ss_cold. Tied to VDD instead, the route reached 1.33 kOhm there.
With the route off, MSWU (MTWU) returns the well to VDD from a well of its own.} 1260 -1000 0 0 0.25 0.25 {}
T {Outer gate and clamp
nfet_01v8_lvt 30/0.25 (nf 3) and pfet_01v8_lvt 140/0.7 (nf 14), clamp nfet_01v8_lvt 2/0.5.
The outer gate of the idle route loads the routed node. At 0.7 um that is about 30 nA at ff_hot
with the node at VDD-0.1 V, against 2.7 uA at 0.35 um. The clamp keeps the middle node within
1 mV of VSS while a pin held at VDD pushes about 1 uA through the outer pfet at ff_hot.} 160 -860 0 0 0.25 0.25 {}
T {No wire load is added. ATEST carries 100 pF of tester, and the middle nodes are clamped or driven.
The VSTEER and VTAIL lines are loaded in gm_loop.} 1260 -860 0 0 0.25 0.25 {}
T {VSTEER route} 160 -640 0 0 0.3 0.3 {}
T {VTAIL route} 1260 -640 0 0 0.3 0.3 {}
T {Local inverters for the pfet gates, lvt with long channels. The selected inverter's off pfet
leaks about 6 nA at ff_hot and the idle nfet 0.04 nA. TSEL0B still falls in about 5 ns at ss_cold.} 160 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=VSTEER}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=VTAIL}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=ATEST}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=TSEL1}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=TSEL0}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -500 0 0 {name=MSNI L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l1 lab=VSTEER}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l2 lab=TSEL0}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l3 lab=STEER_MID}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MSPI L=2 W=140 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l5 lab=STEER_MID}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l6 lab=TSEL0B}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l7 lab=VSTEER}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l8 lab=STEER_WELL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -500 0 0 {name=MSNO L=0.25 W=30 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 lab=ATEST}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l10 lab=TSEL0}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l11 lab=STEER_MID}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=MSPO L=0.7 W=140 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l13 lab=STEER_MID}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l14 lab=TSEL0B}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l15 lab=ATEST}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l16 lab=STEER_WELL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MSC L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l17 lab=STEER_MID}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l18 lab=TSEL0B}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MSWU L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 lab=TSEL0}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l23 lab=STEER_WELL}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MSWM L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l25 lab=STEER_MID}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 lab=TSEL0B}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l27 lab=STEER_WELL}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l28 lab=STEER_WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MIS0P L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l30 lab=TSEL0}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l31 lab=TSEL0B}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MIS0N L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l33 lab=TSEL0B}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l34 lab=TSEL0}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -500 0 0 {name=MTNI L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l37 lab=VTAIL}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l38 lab=TSEL1}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l39 lab=TAIL_MID}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=MTPI L=2 W=140 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l41 lab=TAIL_MID}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l42 lab=TSEL1B}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l43 lab=VTAIL}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l44 lab=TAIL_WELL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -500 0 0 {name=MTNO L=0.25 W=30 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l45 lab=ATEST}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l46 lab=TSEL1}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l47 lab=TAIL_MID}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -500 0 0 {name=MTPO L=0.7 W=140 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l49 lab=TAIL_MID}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l50 lab=TSEL1B}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l51 lab=ATEST}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l52 lab=TAIL_WELL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 0 {name=MTC L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l53 lab=TAIL_MID}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l54 lab=TSEL1B}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MTWU L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l58 lab=TSEL1}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l59 lab=TAIL_WELL}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=MTWM L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l61 lab=TAIL_MID}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l62 lab=TSEL1B}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l63 lab=TAIL_WELL}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l64 lab=TAIL_WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -100 0 0 {name=MIS1P L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l66 lab=TSEL1}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l67 lab=TSEL1B}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=MIS1N L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l69 lab=TSEL1B}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l70 lab=TSEL1}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l72 lab=VSS}
