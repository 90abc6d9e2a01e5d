# Limit cycle of the cascoded Miller compensation

The first cut compensated the amplifier with two 7.7 pF MIM caps from OUT to the cascode sources FT2 and FB2. Small-signal it looked fine, with 68 degrees of phase margin at gain 1 (stability bench, tt). The function bench at tt then read a gain of 1.06 at gain 1, and the output was found swinging from -0.48 to +0.66 V around VREF after the 0.2 V input step.

A transient of the gain-1 follower at tt (amp and fb_string, input steps of 20 mV, 100 mV, 200 mV, 600 mV and 1.2 V) showed the cause. Steps up to 100 mV settled. From 200 mV up, the Miller current C dV/dt was larger than the bias of the folding nodes, so the cascodes cut off, FT2 and FB2 followed OUT through the caps, and the compensation was lost. The amplifier then stayed in a rail-to-rail oscillation.

We moved the caps to the high-impedance nodes X2 and Y2, each with about 2 kOhm of res_high_po_1p41 (L = 6 um) in series against the right-half-plane zero. The same transient then settled for every step, the stability bench gave 76 degrees at gain 1 and tt, and the function bench read 0.99991 at gain 1. Later changes to the output stage moved the margin, and the README gives the present figures.
