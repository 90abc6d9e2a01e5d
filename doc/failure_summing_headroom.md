# Summing circuit out of saturation at ff_hot

The first circuit held the cascode gates at fixed drops from the rails. At ff_hot the lvt thresholds fall to about 0.27 V (PMOS) and 0.41 V (NMOS), so the top cascodes MPC1 and MPC2 sat 20 to 250 mV into triode at every common mode, and the P pair had 164 mV across it at CM = 0.1 V. Gain and gm both suffered: 20 dB of open-loop gain with OUT at VDD - 0.1 V, and 17.6 % of gm error.

The constraint is set by the output device. MPC2's drain is X2 = VDD - VSG(MOP), so the summing source and its cascode must share VSG(MOP) at the idle current, which was about 0.3 V at ff_hot. We now put the sources and sinks at a drop s from their rail, with s = IREF/2 x 77 to 89 kOhm. IREF comes from the beta multiplier in weak inversion, so s is PTAT (0.14 V at ss_cold, 0.22 V at ff_hot on the top side) and tracks the weak-inversion VDSAT of the sources. MOP went from 80/0.5 to 30/0.5, which raises its idle VSG at ff_hot to about 0.47 V while it still sources 180 uA with 0.1 V across it at ss_cold. The sources are 400/5 in deep weak inversion for a low VDSAT, and the cascodes 320/2.

The margin bench now reads every core device over common mode at each corner. The smallest margin is in the README's table (row core_saturation_margin).
