v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {amprailgain.sym} 0 0 0 0 {name=xpga}
C {devices/lab_pin.sym} -120 -70 0 0 {name=l1 lab=SIG}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l2 lab=MID}
C {devices/lab_pin.sym} -120 -30 0 0 {name=l3 lab=GAIN_MSB}
C {devices/lab_pin.sym} -120 -10 0 0 {name=l4 lab=GAIN_LSB}
C {devices/lab_pin.sym} -120 10 0 0 {name=l5 lab=TEST_CSN}
C {devices/lab_pin.sym} -120 30 0 0 {name=l6 lab=TEST_SCK}
C {devices/lab_pin.sym} -120 50 0 0 {name=l7 lab=TEST_SDI}
C {devices/lab_pin.sym} -120 70 0 0 {name=l8 lab=POR_N}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l9 lab=ADC_IN}
C {devices/lab_pin.sym} 120 30 0 1 {name=l10 lab=PAD_ATEST}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 0 120 0 0 {name=l12 lab=VSSA}
C {devices/lab_pin.sym} -120 90 0 0 {name=l13 lab=GAIN_RANGE}
