v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB lvt output with Miller compensation and nulling resistors} 40 -620 0 0 0.4 0.4 {}
T {Class-AB control} 200 -120 0 0 0.3 0.3 {}
T {MAB1 14/1, moderate inversion: when MON
sinks hard, X2 rises by the growth of
VSG(MAB1) and throttles MOP (down to
60 to 80 % of idle with OUT = 0.1 V).
Own n-well on X2. Stack checked at ss_cold.} 20 40 0 0 0.18 0.18 {}
T {MAB2 6/1: at W = 3 it sat in triode at ss_cold
with OUT at the top (VDS 0.17 V, VDSAT 0.18 V).
Throttles MON to 46 to 66 % of idle there.} 300 40 0 0 0.18 0.18 {}
T {Output pair} 560 -120 0 0 0.3 0.3 {}
T {MOP 30/0.5: VSG about 0.5 V at idle at ff_hot,
which the top summing cascode must leave room for.
Sources 180 uA with 0.1 V across it at ss_cold.
About 71 uA quiescent at tt.} 870 -330 0 0 0.18 0.18 {}
T {MON 120/0.5, twice as wide as MOP: the lower
VGS at the top end gives MAB2 its VDS at ss_cold.} 870 150 0 0 0.18 0.18 {}
T {Miller compensation} 250 -460 0 0 0.3 0.3 {}
T {About 7.7 pF to X2 and to Y2. The nulling resistors
(about 4 kOhm) stay above 1/gm of the idle output device
at the common-mode ends, so the zero stays in the
left half-plane there too.} 520 -540 0 0 0.18 0.18 {}
T {Estimated OUT wire load, about 50 fF} 860 100 0 0 0.18 0.18 {}
N 60 -200 280 -200 {lab=X2}
N 280 -200 320 -200 {lab=X2}
N 320 -200 440 -200 {lab=X2}
N 440 -200 480 -200 {lab=X2}
N 480 -200 580 -200 {lab=X2}
N 280 -200 280 -30 {lab=X2}
N 320 -200 320 0 {lab=X2}
N 280 0 320 0 {lab=X2}
N 440 -200 440 -30 {lab=X2}
N 480 -230 480 -200 {lab=X2}
N 60 200 280 200 {lab=Y2}
N 280 200 440 200 {lab=Y2}
N 440 200 480 200 {lab=Y2}
N 480 200 580 200 {lab=Y2}
N 280 30 280 200 {lab=Y2}
N 440 30 440 200 {lab=Y2}
N 480 200 480 230 {lab=Y2}
N 480 -320 480 -305 {lab=ZP}
N 480 -305 480 -290 {lab=ZP}
N 480 290 480 305 {lab=ZN}
N 480 305 480 320 {lab=ZN}
N 620 -170 620 0 {lab=OUT}
N 620 0 620 170 {lab=OUT}
N 620 0 840 0 {lab=OUT}
N 840 0 900 0 {lab=OUT}
N 900 0 960 0 {lab=OUT}
N 900 0 900 30 {lab=OUT}
N 840 -420 840 0 {lab=OUT}
N 840 0 840 420 {lab=OUT}
N 480 -420 840 -420 {lab=OUT}
N 480 -420 480 -380 {lab=OUT}
N 480 420 840 420 {lab=OUT}
N 480 380 480 420 {lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MAB1 L=1 W=14 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=l1 lab=VFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MAB2 L=1 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 0 0 0 {name=l2 lab=VFN}
C {devices/lab_pin.sym} 440 0 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MOP L=0.5 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MON L=0.5 W=120 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 -260 0 0 {name=RZP L=16.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -350 0 0 {name=CMP model=cap_mim_m3_1 W=62 L=62 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 260 2 0 {name=RZN L=16.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 260 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 350 2 0 {name=CMN model=cap_mim_m3_1 W=62 L=62 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 60 0 0 {name=CWO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=l10 lab=VSS}
C {devices/lab_wire.sym} 480 -305 0 0 {name=l11 lab=ZP}
C {devices/lab_wire.sym} 480 305 0 0 {name=l12 lab=ZN}
C {devices/iopin.sym} 60 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -530 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -200 0 0 {name=p3 lab=X2}
C {devices/ipin.sym} 60 200 0 0 {name=p4 lab=Y2}
C {devices/opin.sym} 960 0 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} 60 -470 0 0 {name=p6 lab=VFN}
C {devices/ipin.sym} 60 -440 0 0 {name=p7 lab=VFP}
