# Five-transistor boosters in triode at the corners

The first boosters of MPC2 and MNC2 were five-transistor amplifiers, with the booster's output at the drain of its non-diode input device. That drain must sit at the cascode's gate, so the input device's VDS is the difference between its own VGS and the cascode's VSG (or VGS). For the NMOS-input booster of MPC2 at ss_cold, SAP sat at 0.72 V and GP2 had to be at 0.79 V, which left the input device 70 mV of VDS. For the PMOS-input booster of MNC2 at ff_hot, SAN sat at 0.73 V and GN2 at 0.65 V, which left 85 mV. Each booster was in triode at one corner, and FB2 sat 18 mV below FB1 at ff_hot.

The boosters are now current-mirror amplifiers. The input devices see the diode loads, whose level does not depend on where the output must be, so the NMOS inputs keep about 0.2 V of VDS at ss_cold and the PMOS inputs 0.3 V at ff_hot. Plain nfet_01v8 inputs with the body on VSS put SAP low enough for the P diodes above them, where lvt inputs would not. The two extra mirror branches cost about 2 uA for each booster.

The mirror outputs that see the largest VDS difference from their diodes (MAPM and MANM) are at L = 4. At L = 2 the boosters' systematic offset was 8 to 17 mV, and it is 2 to 9 mV now.
