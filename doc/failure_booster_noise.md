# 1/f noise of the booster's inputs doubled the input noise at 1 kHz

With the gain-boosted core in place, `make characterize` at commit 9391aa4 read the input noise density at gain 8 as 59.95 nV/rtHz at 1 kHz at tt, against 30.24 nV/rtHz in the first release, and 31.82 nV/rtHz at 10 kHz at ss_cold, against 22.87. The 10 kHz row (at most 40) was still met, with less margin.

A .noise run of the characterize deck at tt, 1 kHz, with every device's contribution printed, put 65 % of the output noise power in the four fingers of MAP1 and MAP2, the input pair of MPC2's booster, nearly all of it in their 1/f term. The booster holds FT2 on FT1, so its input noise appears at the folding node, and the conductance there turns it into a current at the output. MAP1 and MAP2 were plain nfet_01v8 at 2/1, 2 um2 each, chosen small for a low load on FT1 and FT2.

MAP1 and MAP2 are now 8/4 in two fingers, 32 um2 each. W/L stays at 2, so gm at the same 2 uA hardly moves. In the scratch loop-gain deck (CM 0.9 V, OUT 0.1 V) the booster's unity-gain frequency went from 7.9 to 10.2 MHz to 8.8 to 11.0 MHz and its phase margin from 75 to 78 degrees to 67 to 69 degrees. The characterize noise bench at tt then read 36.78 nV/rtHz at 1 kHz, 22.89 nV/rtHz at 10 kHz and 3.455 uV rms from 10 Hz to 10 kHz (5.059 uV before). Single-corner runs after the change read 84.85 dB of open-loop gain at ff_hot (84.24 before), phase margins of 72.0 and 66.3 degrees at ff_hot (71.9 and 66.3 before) and step settling of 1.61 and 4.63 us at ss_cold (1.62 and 4.63 before).

The larger pair made the booster's substrate row the widest row of the core, which moved every routing lane. Magic then reported three feedback entries and LVS failed on the net of MTFN's source and body. MAPM1 and MAPM2 lost their dummies, which brings the row back under the widest one, and DRC, LVS and extraction of the core pass again.

The rest of the boosters (MAPM, MAPD and MAPO, and MAND and MANO of MNC2's booster) added about a tenth of the output noise power at 1 kHz in the run before the change. They set the boosters' mirror poles, so they were left as they are.
