* amprailgain: amplifier, gain string, range below unity, test mux and gain decode
.include amp.spice
.subckt amprailgain VDD VSS INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST G2
Xamp VDD VSS INA INN OUT VSTEER VTAIL amp
Xstring OUT VREF INN GSEL3 GSEL2 GSEL1 GSEL0 VDD VSS fb_string
Xsub INP VREF INA INN OUT BYP RFEN RSEL3 RSEL2 RSEL1 RSEL0 VDD VSS subunity
Xmux VSTEER VTAIL ATEST TSEL1 TSEL0 VDD VSS testmux
Xctl G2 G1 G0 CSN SCK SDI RSTN GSEL3 GSEL2 GSEL1 GSEL0 TSEL1 TSEL0 BYP RFEN RSEL3 RSEL2 RSEL1 RSEL0 VDD VSS testctl
.ends amprailgain
