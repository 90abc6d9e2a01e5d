* core: input pairs and constant-gm loop, one common-centroid cell once drawn
* INT and INTG are joined one level up, in amp, so the gmloop bench can break the loop at the drawn core's pins.
.subckt core VDD VSS INP INN X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFQ VRNH VRNL VRPH VRPL VSTEER VTAIL INT INTG
Xinput VDD VSS INP INN TN TP FT1 FT2 FB1 FB2 X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFQ input_stage
Xloop VDD VSS INP TN TP FT1 FT2 FB1 FB2 VBN VBP VCN VCP VRNH VRNL VRPH VRPL VSTEER VTAIL INT INTG gm_loop
.ends core
