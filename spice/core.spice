* core: input pairs and constant-gm loop, one common-centroid cell once drawn
.subckt core VDD VSS INP INN X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFP VRNH VRNL VRPH VRPL VSTEER VTAIL
Xinput VDD VSS INP INN TN TP FT1 FT2 FB1 FB2 X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFP input_stage
Xloop VDD VSS INP TN TP FT1 FT2 FB1 FB2 VBN VBP VRNH VRNL VRPH VRPL VSTEER VTAIL VCP INT INT gm_loop
.ends core
