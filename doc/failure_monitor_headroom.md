# Tail monitors in triode at the common-mode ends

A tail monitor is a copy of the pair's device on a quarter copy of the tail. Its drain was loaded by a PMOS diode to VDD. At ss_cold with CM = VDD - 0.1 V the N tail sits at 0.92 V, only 0.7 V below VDD, while an lvt PMOS diode needs about 0.68 V there (threshold 0.63 V). The monitor ran with 20 mV across it. The P monitor had the same problem at ff_hot and CM = 0.1 V, where its tail is 0.42 V above VSS and an NMOS diode needs about 0.35 V.

A diode cannot fit in that space, so each monitor now drives a flipped voltage follower. MNA holds the monitor's drain XN near the folding level (VCP plus one VSG), and MNB, whose gate the follower sets, carries the monitor current plus a fixed 3.6 uA. MNB is copied into the replica tail, and the same 3.6 uA is taken back out there (MRI). The P side is the complement (MPA, MPB, MRQI), and the fixed-tail monitors that set VSTEER use the same scheme. MNB and its copies are 80/8 and the subtracting sources 120/16 and 152/16, since their mismatch reads directly as gm error at the ends.

The margin bench prints the smallest margin with its device, and the scaled monitor current against its pair's at each common mode.
