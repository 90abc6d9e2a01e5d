# Systematic error of the constant-gm loop

After the latch was fixed, the gm bench at tt still gave -24 % at CM = 0.1 V in the first prototype. The loop was in regulation, so the error sat in what it compares. The P pair had first been 144/2 and the N pair 64/1.2, in moderate inversion, so the P pair needed about 60 uA alone at the low end. At the same areas they are now 288/1 and 128/0.6, deeper in weak inversion. Three more causes were found, one after the other, by printing the replica and reference currents at CM = 0.1 V, VDD/2 and VDD-0.1 V.

- VLDM of 48 mV compressed the N transconductors far more than the P ones, because the N devices run deeper in weak inversion. The loop equates output current differences, not gm, so the ends came out low. The replica bias string now gives 25 mV (RS2 and RS4, L = 1.7 um). This is below the 30 to 50 mV of the plan and makes the replicas' offset count for more, which the mismatch rows must show.
- The replica and reference drains sat on nodes 0.1 to 0.2 V apart, and at L = 0.6 um drain-induced barrier lowering made an offset that read as gm error. NA and NB are now matched diodes at equal voltage.
- Copying the diode currents with plain mirrors, and then with a pair whose mirror load saw unequal drain voltages, left an offset of 0.3 to 0.4 uA against a signal of about 2.7 uA. The pair MDA, MDB is now 8/8, and MCC holds the drain of the mirror output near that of its diode.

Together with larger folding-node compensation devices at L = 4 (last paragraph) the gm bench at tt reads 8.9 % (406 to 460 uS against 445 uS at mid-supply) in the full sign-off run. It is still 12.3 % at ss_cold and 17.6 % at ff_hot, which stays on the pending list for the corner work.

The transmitted gm at the low end was also about 8 % below the pair's own gm, because the folding-node compensation sinks MFC3 and MFC4 ran in triode at FB = 0.18 V and took part of the signal current. They are now 64/4, fed from a 128/4 diode.
