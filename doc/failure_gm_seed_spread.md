# gm spread under mismatch on the extracted core

The first run of the seed row gm_offset_seeds on the extracted core, 30 seeds at ss_cold with 100 mV steps (`signoff sim signoff/amprailgain.toml gm --corner ss_cold --at levels=1 --at step=0.1 --samples 30`), read 11.10 % in sample 3 and 10.16 % in another, against a limit of 10 %. The mean was 3.9 % and the sigma 2.6 %. In sample 3 the P-only end of the range (CM 0.1 V) sat 14 % below mid-supply while the N-only end held.

## Cause

Only the loop's replica side moves gm differently at the ends and at mid-supply: the references set the target everywhere alike, but at the P-only end the N replica carries no current, so an error on the N side moves mid-supply and not the end. Two runs on the schematic at ss_cold found the terms. Both used scratch copies of the gm bench with a gate-offset source or with the kit's mismatch switched off per group; those decks are not kept in the repository.

- A gate-offset source of 1 mV on one device at a time gave each device's weight on the end-to-mid ratio: 2.3 %/mV for the N replica, 2.6 %/mV for the P replica and 2.1 %/mV for the comparison mirror MCBA/MCBB. With the VGS sigma of each geometry (40 copies of it in one mismatch run), the replicas of 64/1.2 and 72/4 gave 2.1 and 1.9 % of gm sigma at the P-only end, about 0.95 and 0.75 mV of pair offset.
- Mismatch switched on in one group of devices at a time (the others given the kit's models with the mismatch term set to zero), 30 seeds each, gave a sigma at the P-only end of 1.33 % from the bias block, 1.13 % from the comparison and replicas, 0.69 % from the rest of the loop and 0.16 % from the input stage. In the bias block it was the replica drive string: RS2 and RS4 were 5 um of 0.35 um poly, whose body and contact heads set VLDM for the N and P sides apart.

## Fix

- Replica and reference quads of 160/3 (N) and 144/8 (P), at the main pairs' density and finger width, about 0.38 mV of pair sigma each. Each quad is drawn over two rows with every device's units diagonally across it.
- The whole drive string at 1.41 um width with the lengths scaled to keep VLDM at about 30 mV and the N drive 2 % below the P drive. The bias block's share of the sigma fell from 1.33 to 0.51 %.
- MCBA and MCBB stay 24/10, 0.44 mV of pair sigma. At 48/20 their gate capacitance took the loop's phase margin to 43.9 deg at ff_hot and CM 0.1 V (gmloop bench, schematic), under the 45 deg limit.

The same seeds at ss_cold on the extracted core then read 6.21 % at most (mean 2.45 %, sigma 1.34 %; `signoff sim ... --samples 30` as above, on the layout with both changes). The seed row runs in CI at all three corners.
