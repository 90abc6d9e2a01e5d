* amp: core, class-AB output and bias
.include core.spice
.subckt amp VDD VSS INP INN OUT VSTEER VTAIL
Xcore VDD VSS INP INN X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFQ VRNH VRNL VRPH VRPL VSTEER VTAIL INT INT core
Xoutput VDD VSS X2 Y2 OUT VFN VFP output_stage
Xbias VDD VSS VBN VBP VCN VCP VFN VFP VFQ VRNH VRNL VRPH VRPL bias
.ends amp
