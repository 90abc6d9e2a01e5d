v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB lvt output with Miller compensation and nulling resistors} 160 -700 0 0 0.4 0.4 {}
T {Class-AB branch at ss_cold: VSG,P + VGS,N + floating VDS = 0.73 + 0.65 + 0.15 = 1.53 V.
The floating PMOS gate stack needs 1.56 V, so MAB1 sits in its own n-well on X2.} 160 -660 0 0 0.25 0.25 {}
T {Floating class-AB control, 8/1 and 3/1, biased by the
translinear stacks in bias (VFP, VFN). MAB1 in its own n-well.} 140 -480 0 0 0.2 0.2 {}
T {Output pair at L = 0.5 for a high output pole. MOP is kept narrow
so its VSG, which sets X2, stays clear of the top cascode at ff_hot.
About 18 times the stack devices: 77 uA quiescent at tt.} 540 -480 0 0 0.2 0.2 {}
T {Miller caps of about 7.7 pF each to X2 and Y2, with about 2 kOhm of
res_high_po in series against the right-half-plane zero. Miller current
into the cascode sources cut the cascodes off on a 0.2 V step.} 940 -480 0 0 0.2 0.2 {}
T {Estimated OUT wire load, about 50 fF} 940 -130 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=X2}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=Y2}
C {devices/opin.sym} -200 -440 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -200 -320 0 0 {name=p8 lab=VFN}
C {devices/ipin.sym} -200 -280 0 0 {name=p9 lab=VFP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MAB1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 lab=X2}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=VFP}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=Y2}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=X2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MAB2 L=1 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 lab=X2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=VFN}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 lab=Y2}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MOP L=0.5 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 lab=X2}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MON L=0.5 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=Y2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CMP model=cap_mim_m3_1 W=62 L=62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l18 lab=ZP}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -250 0 0 {name=RZP L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -280 0 1 {name=l23 lab=ZP}
C {devices/lab_pin.sym} 1000 -220 0 1 {name=l24 lab=X2}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=CMN model=cap_mim_m3_1 W=62 L=62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l20 lab=ZN}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -250 0 0 {name=RZN L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l26 lab=ZN}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l27 lab=Y2}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CWO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l22 lab=VSS}
