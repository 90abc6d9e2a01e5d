# Comparison stuck at full added current

The constant-gm comparison was first built as a folded cascode with a cascoded NMOS mirror at the bottom, biased from a narrow diode. With CM = 0.1 V at tt the P replica carries four times its mid-supply current, and that common-mode current lands on the mirror. The mirror fell into triode, could no longer sink the extra common-mode current, and the excess pushed INT up. More added current raised the replica current further, so the loop latched with MADD in triode and INT at 1.25 V. The comparison read 9 % (and at one step 36 %) away from balance.

The mirror is now 24/10 in moderate inversion and its cascode gate VCNC is a replica of the cascode sitting on a PTAT drop (76 kOhm at IREF), so the mirror keeps about 150 mV of margin from 5 to 20 uA at every corner. The top of the comparison has its own cascode gate VCPO, 0.3 V below VDD, which gives the fixed sources MCTA and MCTB the output resistance that the loop gain needs (DC loop gain 26 dB before, over 40 dB after, in the gmloop bench).
