* amprailgain: amplifier, gain string, test mux and gain decode
.include amp.spice
.subckt amprailgain VDD VSS INP VREF OUT G1 G0 CSN SCK SDI RSTN ATEST
Xamp VDD VSS INP INN OUT VSTEER VTAIL amp
Xstring OUT VREF INN GSEL3 GSEL2 GSEL1 GSEL0 VDD VSS fb_string
Xmux VSTEER VTAIL ATEST TSEL1 TSEL0 VDD VSS testmux
Xctl G1 G0 CSN SCK SDI RSTN GSEL3 GSEL2 GSEL1 GSEL0 TSEL1 TSEL0 VDD VSS testctl
.ends amprailgain
