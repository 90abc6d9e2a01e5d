# core: input pairs and constant-gm loop as one common-centroid cell

snap internal
load core_work
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# input stage
#    name      W     L    nf   D      G      S      B
nfet MN1      192   0.9   24   FT2    INP    TN     TN
nfet MN2      192   0.9   24   FT1    INN    TN     TN
nfet MNT      176   8     16   TN     VBN    VSS    VSS
pfet MP1      216   3     18   FB2    INP    TP     TP
pfet MP2      216   3     18   FB1    INN    TP     TP
pfet MPT      288   8     24   TP     VBP    VDD    VDD
pfet MPS1     400   5     20   FT1    X1     VDD    VDD
pfet MPS2     400   5     20   FT2    X1     VDD    VDD
pfet MPC1     320   2     16   X1     VCP    FT1    VDD
pfet MPC2     240   1     16   X2     GP2    FT2    VDD
pfet MF1      14    1     2    Y1     VFQ    X1     X1
nfet MF2      6     1     1    X1     VFN    Y1     VSS
nfet MNS1     176   5     16   FB1    VBN    VSS    VSS
nfet MNS2     176   5     16   FB2    VBN    VSS    VSS
nfet MNC1     120   2     6    Y1     VCN    FB1    VSS
nfet MNC2     120   1     6    Y2     GN2    FB2    VSS

# booster of MPC2
#    name      W     L    nf   D      G      S      B      Vt
nfet MAP1     8     4     2    DPA    FT1    SAP    VSS    svt
nfet MAP2     8     4     2    DPB    FT2    SAP    VSS    svt
nfet MAPT     44    8     4    SAP    VBN    VSS    VSS
pfet MAPD1    4     1     1    DPA    DPA    VDD    VDD
pfet MAPD2    4     1     1    DPB    DPB    VDD    VDD
pfet MAPO1    4     1     1    GP2    DPA    VDD    VDD
pfet MAPO2    4     1     1    DPC    DPB    VDD    VDD
nfet MAPM1    1     4     1    DPC    DPC    VSS    VSS
nfet MAPM2    1     4     1    GP2    DPC    VSS    VSS

# booster of MNC2
pfet MAN1     4     1     2    DNA    FB1    SAN    VDD
pfet MAN2     4     1     2    DNB    FB2    SAN    VDD
pfet MANT     80    8     8    SAN    VBP    VDD    VDD
nfet MAND1    2     1     1    DNA    DNA    VSS    VSS
nfet MAND2    2     1     1    DNB    DNB    VSS    VSS
nfet MANO1    2     1     1    GN2    DNA    VSS    VSS
nfet MANO2    2     1     1    DNC    DNB    VSS    VSS
pfet MANM1    2     4     1    DNC    DNC    VDD    VDD
pfet MANM2    2     4     1    GN2    DNC    VDD    VDD

# tail monitors and followers
nfet MMN      96    0.9   12   XN     INP    TNM    TNM
nfet MTNM     44    8     4    TNM    VBN    VSS    VSS
nfet MTNMA    16    8     4    TNM    NSH    VSS    VSS
pfet MNB      80    8     8    XN     YN     VDD    VDD
pfet MNA      320   1     20   YN     VCP    XN     VDD
nfet MNI      120   16    8    YN     VBN    VSS    VSS
pfet MMP      108   3     9    XP     INP    TPM    TPM
pfet MTPM     72    8     6    TPM    VBP    VDD    VDD
pfet MTPMA    40    8     4    TPM    DSP    VDD    VDD
nfet MPB      48    6     4    XP     YP     VSS    VSS
nfet MPA      64    1     8    YP     VCN    XP     VSS
pfet MPI      152   16    16   YP     VBP    VDD    VDD

# replica tails, tail sense and folding compensation
pfet MNB2     80    8     8    NRT    YN     VDD    VDD
nfet MRI      120   16    8    NRT    VBN    VSS    VSS
nfet MRT1     8     12    1    NRT    NRT    VSS    VSS
nfet MRT2     8     12    1    SRN    NRT    VSS    VSS
pfet MNB3     20    8     2    VTAIL  YN     VDD    VDD
nfet MVT      2     12    1    VTAIL  VTAIL  VSS    VSS
pfet MNB4     20    8     2    KN1    YN     VDD    VDD
nfet MKNI     7.5   4     1    KN1    VBN    VSS    VSS
nfet MKN1     4     4     1    KN1    KN1    VSS    VSS
nfet MKN2     4     4     1    KN2    KN1    VSS    VSS
pfet MKN3     50    4     5    KN2    KN2    VDD    VDD
pfet MFC1     400   4     40   FT1    KN2    VDD    VDD
pfet MFC2     400   4     40   FT2    KN2    VDD    VDD
nfet MPB2     48    6     4    NRPT   YP     VSS    VSS
pfet MRQI     152   16    16   NRPT   VBP    VDD    VDD
pfet MRPT1    24    9     2    NRPT   NRPT   VDD    VDD
pfet MRPT2    24    9     2    SRP    NRPT   VDD    VDD
nfet MPB4     12    6     1    KP1    YP     VSS    VSS
pfet MKPI     9.5   4     1    KP1    VBP    VDD    VDD
pfet MKP1     8     4     1    KP1    KP1    VDD    VDD
pfet MKP2     8     4     1    KP2    KP1    VDD    VDD
nfet MKP3     12.5  4     2    KP2    KP2    VSS    VSS
nfet MFC3     100   4     10   FB1    KP2    VSS    VSS
nfet MFC4     100   4     10   FB2    KP2    VSS    VSS

# replicas and references
nfet MRN1     160   3     20    TA     VRNL   SRN    SRN
nfet MRN2     160   3     20    TB     VRNH   SRN    SRN
nfet MRR1     160   3     20    TA     VRNH   SRNR   SRNR
nfet MRR2     160   3     20    TB     VRNL   SRNR   SRNR
nfet MRRT     29    4     2    SRNR   VBN    VSS    VSS
pfet MRP1     144   8     12    BA     VRPL   SRP    SRP
pfet MRP2     144   8     12    BB     VRPH   SRP    SRP
pfet MRQ1     144   8     12    BB     VRPL   SRPR   SRPR
pfet MRQ2     144   8     12    BA     VRPH   SRPR   SRPR
pfet MRQT     47    4     5    SRPR   VBP    VDD    VDD

# comparison
pfet MCTA     192   8     16   TA     VBP    VDD    VDD
pfet MCTB     192   8     16   TB     VBP    VDD    VDD
pfet MCCA     64    2     8    OA     VCPO   TA     VDD
pfet MCCB     64    2     8    INT    VCPO   TB     VDD
nfet MCBA     24    10    2    BA     OA     VSS    VSS
nfet MCBB     24    10    2    BB     OA     VSS    VSS
nfet MCNA     48    4     4    OA     VCNC   BA     VSS
nfet MCNB     48    4     4    INT    VCNC   BB     VSS
nfet MVPS     25    4     2    VCPO   VBN    VSS    VSS
pfet MVPD     56    2     8    VCPO   VCPO   NPO    VDD
pfet MVCS     40    4     4    VCNC   VBP    VDD    VDD
nfet MVC      40    2     4    VCNC   VCNC   NVC    VSS

# added current and steering
nfet MADD     2     4     1    SC     INTG   SD     VSS
nfet MSN      8     1     1    DSN    VSTEER SC     VSS
nfet MSP      8     1     1    DSP    VSR    SC     VSS
pfet MND      40    8     4    DSN    DSN    VDD    VDD
pfet MPD      40    8     4    DSP    DSP    VDD    VDD
pfet MTPA1    40    8     4    TP     DSP    VDD    VDD
pfet MTPA2    40    8     4    TP     DSP    VDD    VDD
pfet MTPA3    40    8     4    TP     DSP    VDD    VDD
pfet MTPA4    40    8     4    TP     DSP    VDD    VDD
pfet MNSC     40    8     4    NSH    DSN    VDD    VDD
nfet MNSH     16    8     4    NSH    NSH    VSS    VSS
nfet MTNA1    16    8     4    TN     NSH    VSS    VSS
nfet MTNA2    16    8     4    TN     NSH    VSS    VSS
nfet MTNA3    16    8     4    TN     NSH    VSS    VSS
nfet MTNA4    16    8     4    TN     NSH    VSS    VSS

# fixed-tail monitors and their followers
nfet MFN      96    0.9   12   XFN    INP    TFN    TFN
nfet MTFN     44    8     4    TFN    VBN    VSS    VSS
pfet MFNB     40    4     4    XFN    YFN    VDD    VDD
pfet MFNA     192   1     12   YFN    VCP    XFN    VDD
nfet MFNI     30    4     2    YFN    VBN    VSS    VSS
pfet MFD2     40    4     4    VSTEER YFN    VDD    VDD
pfet MFP      108   3     9    XFP    INP    TFP    TFP
pfet MTFP     72    8     6    TFP    VBP    VDD    VDD
nfet MFPB     24    6     2    XFP    YFP    VSS    VSS
nfet MFPA     40    1     4    YFP    VCN    XFP    VSS
pfet MFPI     38    4     4    YFP    VBP    VDD    VDD
nfet MFPD2    24    6     2    VSTEER YFP    VSS    VSS

# poly resistors, body on the substrate
# The kit adds a head resistance to every segment, so RSR1 and RSR2 take
# segment counts that add the same fraction to both arms of the divider.
#        name  L      segments  ends
resistor RPO   69.4   1         NPO    VDD
resistor RVC   76     1         VSS    NVC
resistor RDEG  2      1         VSS    SD
resistor RST1  70     1         VSTEER VDD
resistor RST2  163    1         VSS    VSTEER
resistor RSR1  300.5  4         VSR    VDD
resistor RSR2  702    8         VSS    VSR

# MIM capacitors (CWP, CWN, CWG, CWS and CWT were wire estimates, not drawn)
#         name  W    L    units  top  bottom
capacitor CYN   3.2  3.2  1      YN   VSS
capacitor CYP   3.2  3.2  1      YP   VSS
capacitor CINT  41   41   4      INT  VSS

set ports {VDD VSS INP INN X1 X2 Y1 Y2 VBN VBP VCN VCP VFN VFQ VRNH VRNL VRPH VRPL VSTEER VTAIL INT INTG}
set wide_lanes {VDD VSS}
set pin_drop 3.0

# floorplan, bottom row first
# Rows that share a two-row centroid start their groups at the same x.
# The input pairs sit next to the pins, which keeps INP and INN short.
row pairs_n dn {
    TFN  {-MFN MFN -MFN}
    TN   {-MN1 MN1 MN2 MN2 MN1 -MN1}
    TNM  {-MMN MMN -MMN}
}
# The replica and reference quads are two-row common centroids: each device's
# two units sit diagonally across the quad, so all four centroids meet at its
# middle.
row replicas_n_a dn {
    SRNR {-MRR1 MRR1 MRR2 -MRR2}
    SRN  {-MRN1 MRN1 MRN2 -MRN2}
}
row replicas_n_b dn {
    SRN  {-MRN2 MRN2 MRN1 -MRN1}
    SRNR {-MRR2 MRR2 MRR1 -MRR1}
}
row pairs_p p {
    TFP {-MFP MFP -MFP}
    TP  {-MP1 MP1 MP2 MP2 MP1 -MP1}
    TPM {-MMP MMP -MMP}
    X1  {-MF1 MF1 -MF1}
}
row replicas_p_a p {
    SRPR {-MRQ1 MRQ1 MRQ2 -MRQ2}
    SRP  {-MRP1 MRP1 MRP2 -MRP2}
    VDD  {MNA MFNA}
}
row replicas_p_b p {
    SRP  {-MRP2 MRP2 MRP1 -MRP1}
    SRPR {-MRQ2 MRQ2 MRQ1 -MRQ1}
    VDD  {-MAN1 MAN1 MAN2 MAN2 MAN1 -MAN1 MANT -MANM1 MANM1 MANM2 -MANM2}
}
row tails_a n {
    VSS {-MNT MNT MTNM MNT MNT MTFN MNT -MNT -MNS1 MNS1 MNS2 MNS2 MNS1 -MNS1}
}
row tails_b n {
    VSS {-MNT MNT MTFN MNT MNT MTNM MNT -MNT -MFC3 MFC3 MFC4 MKP3 MFC4 MFC3 -MFC3 MRRT MFNI MVPS
         -MNC1 MNC1 MNC2 MNC2 MNC1 -MNC1 -MANO1 MANO1 MAND1 MAND2 MANO2 -MANO2}
}
row added_n n {
    VSS {-MTNA1 MTNA1 MTNA2 MTNMA MNSH MTNA3 MTNA4 -MTNA4 -MRT1 MRT1 MRT2 -MRT2 MKNI MKN1 MKN2 MVT MADD}
}
row followers_n n {
    VSS {-MNI MNI MRI MRI MNI -MNI}
}
row comparison_n n {
    VSS {-MPB MPB MPB2 MPB4 MPB2 MPB -MPB MFPB MFPD2 -MCBA MCBA MCBB MCBB MCBA -MCBA
         -MCNA MCNA MCNB MCNB MCNA -MCNA MVC MPA MFPA MF2 -MSN MSN MSP -MSP}
}
# The NMOS half of MPC2's booster takes the nearest substrate row with room.
# MAPM1 and MAPM2 go without dummies: with them this row would be the widest
# and move every lane.
row dividers_a n {
    VSS {RSR2 RSR1 RVC RDEG}
    VSS {-MAP1 MAP1 MAP2 MAP2 MAP1 -MAP1 MAPT MAPM1 MAPM2}
}
row dividers_b n {
    VSS {RST2 RST1 RPO}
}
row tails_p_a p {
    VDD {-MPT MPT MTPM MPT MPT MTFP MPT -MPT -MRPT1 MRPT1 MRPT2 MRPT2 MRPT1 -MRPT1 MRQT}
}
row tails_p_b p {
    VDD {-MPT MPT MTFP MPT MPT MTPM MPT -MPT -MCCA MCCA MCCB MCCB MCCA -MCCA MVCS MFPI}
}
row summing_p p {
    VDD {-MPS1 MPS1 MPS2 MPS2 MPS1 -MPS1 -MPC1 MPC1 MPC2 MPC2 MPC1 -MPC1
         -MAPO1 MAPO1 MAPD1 MAPD2 MAPO2 -MAPO2}
}
row followers_p p {
    VDD {-MNB MNB MNB2 MNB3 MNB4 MNB2 MNB -MNB MFNB MFD2 MKN3}
}
row folding_a p {
    VDD {-MFC1 MFC1 MFC2 MFC2 MFC1 -MFC1 -MND MND MNSC -MNSC}
}
row folding_b p {
    VDD {-MFC2 MFC2 MFC1 MFC1 MFC2 -MFC2 MKPI MKP1 MKP2}
}
row added_p p {
    VDD {-MTPA1 MTPA1 MTPA2 MTPMA MPD MTPA3 MTPA4 -MTPA4 MVPD}
}
row sinks_p_a p {
    VDD {-MPI MPI MRQI MRQI MPI -MPI}
}
row sinks_p_b p {
    VDD {-MRQI MRQI MPI MPI MRQI -MRQI}
}
row comparison_p p {
    VDD {-MCTA MCTA MCTB MCTB MCTA -MCTA}
}
row capacitors cap {
    VSS {CYN CYP}
    VSS {CINT CINT CINT CINT}
}

build

flatten core
load core
gds write build/layout/core.gds
save build/layout/core.mag
puts "core layout written"
quit -noprompt
