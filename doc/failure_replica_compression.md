# gm error from the replicas' drive

With VLDM = 50 mV the replicas and references run well outside their linear range, and the loop equates their large-signal output currents. At the ends of the range a single replica carries twice the references' current density, where it compresses less than they do, so the loop stopped short and gm came out 3 to 9 % from its mid-supply value at the three corners. Replicas drawn wider than the main pairs' density were worse (13 %), and exact quarter copies of the main devices worse again.

The replicas stay at the main pairs' density and finger width, with about three times their L for matching (see "gm spread under mismatch on the extracted core"), and are driven with about 30 mV (RS4) on the P side and 2 % less (RS2) on the N side. The smaller N drive weights the N reference down and levels the P-only end against mid-supply. With equal drives that end read a few percent high. The drive is a trade against offset: each replica's offset moves gm by about 2 % per mV at this drive, which the seed row (gm_offset_seeds) covers.
