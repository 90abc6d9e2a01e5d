v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB lvt output with Miller compensation and nulling resistors} 160 -1600 0 0 0.4 0.4 {}
T {Floating class-AB control at half the branch current each. MAB1 40/0.5 in weak inversion, in its own n-well on X2,
so the PMOS stack in bias fits 1.62 V at ss_cold. MAB2 3/1 in moderate inversion: doubling its current lowers
VGS(MON) enough that the idle NMOS falls to about 30 uA with OUT at the top rail.} 140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MAB1 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=X2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=VFP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=Y2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=X2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MAB2 L=1 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l5 lab=X2}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 lab=VFN}
C {devices/lab_pin.sym} 470 30 0 1 {name=l7 lab=Y2}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 lab=VSS}
T {Output pair at L = 0.5. MOP 30/0.5 is kept narrow so VSG(MOP) at its idle current still covers the summing
sources and cascodes at ff_hot (about 0.35 V). It sources 180 uA with 0.1 V across it at ss_cold. About 80 uA quiescent at tt.} 140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MOP L=0.5 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=X2}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 400 0 0 {name=MON L=0.5 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 370 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 430 400 0 0 {name=l14 lab=Y2}
C {devices/lab_pin.sym} 470 430 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 470 400 0 1 {name=l16 lab=VSS}
T {Miller caps of about 7.7 pF to X2 and Y2. The nulling resistors (about 4 kOhm) are above 1/gm of the idle output
device at the common-mode ends (3.2 kOhm at ss_cold), so the zero stays in the left half-plane there too.} 140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CMP model=cap_mim_m3_1 W=62 L=62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 200 830 0 1 {name=l18 lab=ZP}
C {sky130_fd_pr/res_high_po_1p41.sym} 450 800 0 0 {name=RZP L=16.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 770 0 1 {name=l19 lab=ZP}
C {devices/lab_pin.sym} 450 830 0 1 {name=l20 lab=X2}
C {devices/lab_pin.sym} 430 800 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=CMN model=cap_mim_m3_1 W=62 L=62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 1 {name=l22 lab=OUT}
C {devices/lab_pin.sym} 700 830 0 1 {name=l23 lab=ZN}
C {sky130_fd_pr/res_high_po_1p41.sym} 950 800 0 0 {name=RZN L=16.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 770 0 1 {name=l24 lab=ZN}
C {devices/lab_pin.sym} 950 830 0 1 {name=l25 lab=Y2}
C {devices/lab_pin.sym} 930 800 0 0 {name=l26 lab=VSS}
T {Estimated OUT wire load, about 50 fF} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CWO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l28 lab=VSS}
C {devices/iopin.sym} -200 -1500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -1460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -1420 0 0 {name=p3 lab=X2}
C {devices/ipin.sym} -200 -1380 0 0 {name=p4 lab=Y2}
C {devices/opin.sym} -200 -1340 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -200 -1300 0 0 {name=p6 lab=VFN}
C {devices/ipin.sym} -200 -1260 0 0 {name=p7 lab=VFP}
