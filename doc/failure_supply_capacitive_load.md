# Supply current over 360 uA with the ADC's load alone

With OUT loaded by the ADC's 10 pF alone, the whole amplifier drew 361.6 uA at tt with the input common mode at 0.2 V, over the supply row's 360 uA. It read 359.9 uA at 0.1 V, 357.0 uA at 0.3 V and 309.3 uA at VREF, on the extracted core (the run at commit 01d27a8 below).

## Cause

Two things add up near the bottom of the common-mode range. Below about 0.4 V the N pair is off, and the constant-gm loop gives the P pair the whole added current, with its monitor, its replica and the steering diode MPD scaled with it. All of it is fed from VDD, so the loop draws about 58 uA more than at VREF. With no resistive load the output stage also idles at its full quiescent current at every output level. The boosters of MPC2 and MNC2 had been paid for by lowering the class-AB idle current from 80 to 71 uA, which left too little margin for this case.

The supply bench did not see it. It loaded OUT with 10 kOhm to VREF, which pulls about 80 uA through MON with OUT near VSS, so the class-AB control throttles MOP and the reading was about 15 uA lower. It also read only CM = 0.1 V, VREF and VDD - 0.1 V, and the worst point lies near 0.2 V.

## Fix

The bench now steps the common mode from 0.1 V to VDD - 0.1 V in steps of at most 50 mV on two copies of the amplifier, one with 10 kOhm and 10 pF and one with 10 pF alone, and reports the worst of both. At commit 01d27a8 it read the miss on the extracted core at tt (`signoff sim signoff/amprailgain.toml supply --corner tt`), 361.6 uA with 10 pF alone and 346.3 uA with 10 kOhm and 10 pF, both at CM = 0.2 V. On the schematic core at tt the levels agree within 0.5 uA with operating points solved at nine of the same common modes, in scratch decks that are not kept.

The first attempt at the circuit worked. The bias had five branches of about 4 uA that only set gate voltages, and a replica drive string of 5.5 uA. The two cascode-gate branches (MCN1, MCN2, RCN and MCP1, MCP2, RCP) now run at IREF/2 in half the fingers at the same finger width, with RCN and RCP doubled, so VCN and VCP move by less than 0.5 mV at every corner. The replica drive string RS1 to RS5 doubled in length, with RS2 and RS4 trimmed by 2.6 % for the fixed resistance of the heads, so VLDM moves by less than 0.05 mV and the replica levels by less than 0.2 mV. The class-AB stacks stayed as they were, because their single-finger devices cannot be halved without a new finger width, which moves the idle current. The bias drew 33.7 uA at tt and now draws 26.9 uA.

At commit c4d4bb0 the same run reads 354.8 uA with 10 pF alone and 339.5 uA with 10 kOhm and 10 pF, both at CM = 0.2 V. At that commit the startup bench at ss_cold reads 14.0 us and the noise bench at ff_hot 23.8 nV/rtHz.

The sign-off run of `.ci/run` at commit 448b754 reads the same 354.8 uA. Every other row holds at every corner there. The 30-seed gm row reads 6.74 % at ss_cold, where the parent of the first commit above, b518f3c, read 6.83 % (`signoff sim signoff/amprailgain.toml gm --corner ss_cold`).
