# Diode-side cascode shortened with the boosted one

The gate of the boosted cascode MPC2 loads its booster, and at L = 2 it held the booster's unity-gain frequency to 2.5 to 3.5 MHz, below the main loop's closed-loop bandwidth. Both top cascodes went to L = 1 at first, to keep the ABBA pair uniform. MPC1, the unboosted cascode on the diode side, then lost VSD, because FT1 follows VCP plus its own VSG. Its margin fell from 51 to 31 mV at ff_hot with OUT at the top.

It also moved the offset step between the pairs. On the schematic with mismatch, one sample of the THD row read -59.5 dB at ss_cold and -60.9 dB at tt, and a DC sweep of that sample showed the follower's offset stepping by 2.2 mV at the low end of the common-mode range, against 0.55 mV with MPC1 at L = 2 and the same draw.

MPC1 is back at 320/2 and only MPC2 is at 320/1. The booster of MPC2 reaches 4.4 to 6.9 MHz, and MPC1 keeps its 51 mV.
