# Core layout

The core cell holds the two xschem leaves input_stage and gm_loop in one drawn cell, so the input pairs, their tails and the constant-gm loop's monitors, replicas and mirrors can share common centroids. The input stage includes the two boosters, small current-mirror amplifiers that drive the gates of the output cascodes MPC2 and MNC2 (GP2 and GN2). The cell is 348 um wide and 566 um tall, pins included, and holds every device of the two schematics except the five wire-load estimates (CWP, CWN, CWG, CWS, CWT). `make layout` runs layout/core.tcl in batch Magic, which writes build/layout/core.mag and core.gds, and it also writes the LVS schematic build/spice/core_lvs.spice. `make layout-png` redraws the picture below from the GDS.

![core layout](layout.png)

## How the cell is built

Every transistor comes from the kit's Magic generator (`magic::gencell sky130::...`) as a unit of whole fingers, and every placement and wire is computed in the script. A schematic device is split into equal units, one for each time its name appears in the floorplan. For example MPS1 (nf = 20) is written twice and becomes two units of 10 fingers, and LVS merges the parallel units back into the schematic's device. A name written as `-MPS1` is a one-finger dummy with MPS1's finger width, length and Vt. Its drain, gate and source are all on the body net of its island, so LVS drops it.

The cell is a stack of rows, and each row holds one or more islands. An island is a tap ring (p+ in a p-well, n+ in an n-well) with its units side by side inside. The gate pads of each unit are joined by an m1 strap along its top. Below every row is a channel of horizontal m2 tracks for the source and drain nets, which the fingers' m1 stripes reach, and above it a channel of m2 tracks for the gate nets, reached by one m1 stub a unit. A net has one track in each channel it uses. A net that uses more than one channel gets a vertical m3 lane, and the lanes stand side by side in a band in the middle of the cell, ordered by the mean x of their connections. VDD and VSS lanes are 1.2 um wide and the others 0.4 um.

The device sizes are in the table at the top of layout/core.tcl, one line a device, with W as the total width, so a new W, L or nf is a one-line edit as long as nf still divides into the units that the floorplan asks for. The script stops with a message if it does not, if a device is in no row, if a transistor sits in an island whose body net is not its own, or if a net has a single connection. The make target then fails, since it checks the log for the script's last line and for the generator's "must be" messages.

A table line may end in a Vt column, which is lvt when it is left out. The P booster's input pair MAP1/MAP2 is svt, the kit's plain nfet_01v8, and comes from the same generator.

## Floorplan

Rows are listed from the bottom (the pin edge) upwards.

| Row | Wells | Contents |
|---|---|---|
| pairs_n | isolated p-wells | MFN, MN1/MN2 as ABBA, MMN |
| replicas_n_a, replicas_n_b | isolated p-wells | the N replica and reference quad over two rows |
| pairs_p | own n-wells | MFP, MP1/MP2 as ABBA, MMP, MF1 |
| replicas_p_a, replicas_p_b | own n-wells | the P replica and reference quad over two rows, then MNA and MFNA in a VDD well in the first row and the N booster's MAN1/MAN2 as ABBA, MANT, MANM1 and MANM2 in a VDD well in the second |
| tails_a, tails_b | substrate | MNT with MTNM and MTFN over two rows, MNS1/MNS2, MFC3/MFC4 around MKP3, MRRT, MFNI, MVPS, MNC1/MNC2, then MANO1, MAND1, MAND2, MANO2 |
| added_n | substrate | MTNA1 to MTNA4 with MTNMA and MNSH, MRT1/MRT2, MKNI, MKN1, MKN2, MVT, MADD |
| followers_n | substrate | MNI/MRI as ABBA |
| comparison_n | substrate | MPB with MPB2 and MPB4, MFPB, MFPD2, MCBA/MCBB, MCNA/MCNB, MVC, MPA, MFPA, MF2, MSN/MSP |
| dividers_a, dividers_b | substrate | RSR2, RSR1, RVC, RDEG and an island with MAP1/MAP2 as ABBA, MAPT, MAPM1, MAPM2, then RST2, RST1, RPO |
| tails_p_a, tails_p_b | VDD | MPT with MTPM and MTFP over two rows, MRPT1/MRPT2, MRQT, MCCA/MCCB, MVCS, MFPI |
| summing_p | VDD | MPS1/MPS2 and MPC1/MPC2, each as ABBA, then MAPO1, MAPD1, MAPD2, MAPO2 |
| followers_p | VDD | MNB with MNB2, MNB3 and MNB4, MFNB, MFD2, MKN3 |
| folding_a, folding_b | VDD | MFC1/MFC2 over two rows, MND/MNSC, MKPI, MKP1, MKP2 |
| added_p | VDD | MTPA1 to MTPA4 with MTPMA and MPD, MVPD |
| sinks_p_a, sinks_p_b | VDD | MPI/MRQI over two rows |
| comparison_p | VDD | MCTA/MCTB as ABBA |
| capacitors | | CYN and CYP at the left edge, CINT as four 20.5 um units at the right edge |

The input pairs sit next to the pins, which keeps INP and INN short. Each booster is drawn near its cascode. The P booster's loads share the summing_p well with MPC2, and its NMOS half is in dividers_a, the nearest substrate row with room. The N booster's NMOS half shares tails_b with MNC2, and its PMOS half is in replicas_p_b, two rows below.

## Matching

In a one-dimensional ABBA the centres of both devices fall on the same point of the row. The replica and reference quads are two-row groups in which each device's two units sit diagonally across the quad, so the four centroids meet at its middle in x and in y. A two-row group puts the partners' units in swapped order in the second row, and both rows start the group at the same x, so the centroids coincide in x and in y. Every group but MAPM1/MAPM2 has a dummy finger at each end of each row.

| Group | Arrangement | Unit |
|---|---|---|
| MN1, MN2 | A B B A | 12 fingers |
| MP1, MP2 | A B B A | 9 fingers |
| MRN1, MRN2, MRR1, MRR2 | R1 R2, N1 N2 over N2 N1, R2 R1 in four p-wells | 10 fingers |
| MRP1, MRP2, MRQ1, MRQ2 | Q1 Q2, P1 P2 over P2 P1, Q2 Q1 in four n-wells | 6 fingers |
| MNT, MTNM, MTFN | T M T T F T over T F T T M T | 2 fingers |
| MPT, MTPM, MTFP | T M T T F T over T F T T M T | 3 fingers |
| MFC1, MFC2 | A B B A over B A A B | 10 fingers |
| MPI, MRQI | A B B A over B A A B | 4 fingers |
| MTNA1 to MTNA4, MTNMA, MNSH | A1 A2 MA NSH A3 A4 | whole devices |
| MTPA1 to MTPA4, MTPMA, MPD | A1 A2 MA PD A3 A4 | whole devices |
| MNB, MNB2, MNB3, MNB4 | B B2 B3 B4 B2 B | half of MNB and MNB2 |
| MPB, MPB2, MPB4 | B B2 B4 B2 B | half of MPB and MPB2 |
| MNI/MRI, MPS1/MPS2, MPC1/MPC2, MNS1/MNS2, MNC1/MNC2, MFC3/MFC4 (around MKP3), MCTA/MCTB, MCCA/MCCB, MCBA/MCBB, MCNA/MCNB, MRPT1/MRPT2 | A B B A | half a device |
| MAP1/MAP2 (8/4 in two fingers), MAN1/MAN2 | A B B A | one finger |
| MAPO1, MAPD1, MAPD2, MAPO2 and MANO1, MAND1, MAND2, MANO2 | O1 D1 D2 O2 | whole devices |
| MRT1/MRT2, MSN/MSP, MAPM1/MAPM2, MANM1/MANM2 | side by side | one finger |

MAPM1 and MAPM2 have no dummies. Since MAP1 and MAP2 grew to 8/4 for their 1/f noise, dummies there would make dividers_a the widest row, which moves the lane band. That happened once, and LVS failed (doc/failure_booster_noise.md).

Every unit keeps the schematic's finger width W/nf, because the kit's models bin on finger width. MPC1 and MPC2 keep their A B B A although MPC2 is shorter (L = 1 against 2), so its units are narrower than MPC1's. The boosters need less matching than the main groups, because a booster's offset only moves FT2 against FT1, or FB2 against FB1, by a few millivolts.

## Wells and bodies

Every transistor body is on its schematic net. The N pair, the two N monitors and the N replicas sit in isolated p-wells (TFN, TN, TNM, SRNR, SRN, SRNR) in one deep n-well. The deep n-well is painted by the script, since the generator draws none, and n-well strips between the p-wells and an n-well ring around them are tied to VDD. Each isolated p-well has its own p+ ring on its body net. The P pair (TP), the P monitors (TFP, TPM), the floating source MF1 (X1) and the P replicas (SRPR, SRP, SRPR) each have their own n-well with an n+ ring on that net. All other NMOS sit on the substrate inside VSS rings and all other PMOS in VDD wells. The deep n-well is kept at least 4.6 um from every other n-well.

## Passives

The poly resistors are res_high_po_0p35 segments laid horizontally and joined in series by m1 at alternate ends. Each segment has its own head resistance in the kit's model (about 0.9 kOhm with its contact length), so segments are kept few. RSR1 and RSR2 take 4 and 8 segments, which adds about 1 % to both arms of the VSR divider alike, so its ratio holds.

| Resistor | L (um) | Segments |
|---|---|---|
| RSR1 | 300.5 | 4 of 75.125 |
| RSR2 | 702 | 8 of 87.75 |
| RST1 | 70 | 1 |
| RST2 | 163 | 1 |
| RPO | 69.4 | 1 |
| RVC | 76 | 1 |
| RDEG | 2 | 1 |

The MIM capacitors share one m3 shape for their bottom plates (VSS). CINT (41 um by 41 um, above the kit's 30 um limit) is four 20.5 um units in parallel. Both plates of every unit leave on m4 to a via3 2 um below the capacitor, which keeps the m3 below clear of the 1.34 um spacing to the MIM layer.

## Pins

All pins are m3 rectangles on the bottom edge, from y = -3 to -2 um, at the feet of their lanes. INT and INTG are separate nets with separate pins, and amp joins them.

| Pin | x (um) | | Pin | x (um) |
|---|---|---|---|---|
| VRNH | 131.6 | | X1 | 167.6 |
| VRNL | 132.4 | | VFQ | 169.2 |
| INN | 133.2 | | INT | 170.0 |
| INP | 134.0 | | VTAIL | 171.6 |
| VRPH | 141.2 | | VFN | 174.0 |
| VRPL | 142.0 | | VCN | 175.6 |
| VDD | 148.0 | | X2 | 177.2 |
| VBP | 149.2 | | Y1 | 178.0 |
| VBN | 151.6 | | VCP | 178.8 |
| VSS | 156.0 | | Y2 | 180.4 |
| VSTEER | 165.2 | | INTG | 188.4 |

## Sign-off

`signoff run signoff/core.toml` checks the cell alone: KLayout and Magic DRC, LVS against build/spice/core_lvs.spice, capacitance extraction, and the row gm_flatness_core on the extracted core at tt, ss_cold and ff_hot. The figures below come from `signoff run signoff/core.toml` at commit 00a084c in a worktree, 2026-12-26, which ended in SIGNOFF PASS. With two cores on a shared machine it took 3 min 41 s, of which the gm bench on the extracted netlist took 204 s. `signoff extract signoff/core.toml core` writes build/extracted/core.spice in a few seconds while editing. The planted fault tests/faults/core_copied_drain.patch puts MCNB's drain on OA, and LVS must refuse it.

| Check | Result |
|---|---|
| DRC | no violation in the kit's KLayout deck or in Magic's full rules |
| LVS | 129 devices and 22 ports match |
| Extracted wiring | 15,670 fF in all, 73 % of it to VDD and VSS |
| gm_flatness_core, at most 10 % | 1.00 % at tt, 3.08 % at ss_cold, 2.46 % at ff_hot |
| Planted fault | caught by LVS (port INT lacks an nfet source/drain) |

The gm bench simulates the extracted core with the output stage and bias of the same commit, in which the class-AB pair MAB1/MAB2 of output_stage was 40/0.5 and 3/1, not yet the 14/1 and 6/1 that MF1 and MF2 copy.

The wiring on the pins' nets is well above the schematics' 20 fF estimates. Summed from the capacitors of `signoff extract signoff/core.toml core` at commit 10c6426, INP carries 235 fF, with gate tracks across both pair rows out to the monitors, INN 125 fF, INT 291 fF, X2 120 fF, Y2 60 fF and INTG 47 fF, with 24 fF between INP and INN. The booster outputs GP2 and GN2, which the extracted netlist leaves unnamed, carry 104 fF and 83 fF, summed on the gate nets of MPC2 and MNC2 in the layout netlist of the sign-off run at 5ce1c59, whose core is that of 10c6426; small beside the gates of MPC2 (240 um2) and MNC2 (120 um2) that they drive. The whole cell's extracted capacitance is 15,707 fF, 74 % of it to VDD and VSS.
