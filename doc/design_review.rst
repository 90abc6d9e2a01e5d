Design review
=============

The plan was reviewed before any design work by working concrete cases through it, and a second review of the plan added two cases (R16 and R17). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures come from ``signoff run signoff/amprailgain.toml`` on the schematic netlists unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One reference transconductor at I0 is already exceeded by the two fixed tails at VREF, so the loop adds nothing there and holds the P pair to one pair's gm at CM = 0.1 V (-29 %).
     - serious
     - An N and a P reference at I0/4 each, in gm_loop (MRR1, MRR2, MRQ1, MRQ2).
     - gm bench, which prints ``tail_added_vref_ua``: 14.2 uA at tt, 9.3 at ss_cold and 20.6 at ff_hot.
   * - R2
     - A 19-bit frame whose first 18 bits hold a valid key sets test mode.
     - serious
     - The counter saturates, clears while CSN is high, and a frame is committed on CSN rising only with exactly 18 bits. Not built yet, since the serial port is not part of the first cut.
     - Logic bench with 17, 18 and 19 bits, a wrong key and random frames (pending: ``logic``).
   * - R3
     - Gain gates of plain pfet_01v8 and a body-raised NMOS are open from about 0.88 to 1.2 V at ss_cold.
     - serious
     - lvt devices in every fb_string and testmux gate, sized for 1 kOhm or less.
     - fb_string bench and the project row ``gate_resistance``: 856 Ohm worst at ss_cold (gain 1 gate, OUT = 0.88 V).
   * - R4
     - Plain Miller compensation leaves a right-half-plane zero on the output pole.
     - serious
     - Miller MIM caps to X2 and Y2 with res_high_po nulling resistors. The cascoded form of the first cut went into a limit cycle on large steps (doc/failure_miller_limit_cycle.md).
     - stability bench at every corner: 64.2 degrees worst at gain 1 (ff_hot).
   * - R5
     - With 20 um2 input devices and 40 um2 sinks, 1/f noise gives about 89 nV/rtHz at gain 8.
     - serious
     - Input devices of 77 um2 (N) and 288 um2 (P), summing sinks of 600 um2 and sources of 1500 um2 at L = 5.
     - noise bench, which lists the five largest contributors: 18.5 nV/rtHz worst (ff_hot), with the gain-8 string resistor, the summing sinks and the N pair on top at tt.
   * - R6
     - The offset step between the pairs sets THD at gain 1. Pairs sized only for the offset row give -54 dB at 2 sigma.
     - serious
     - Pair areas above. A THD row over the 30 offset seeds is not built yet.
     - THD over the 30 seeds at tt (pending: ``thd_offset_seeds``). The nominal thd row is at -69.2 dB worst (ff_hot).
   * - R7
     - Quarter-scale replicas read their own offset as gm error, and N and P pairs compress differently at VLDM.
     - serious
     - VLDM lowered to 25 mV with matched drain voltages in the integrator (doc/failure_gm_loop_accuracy.md). Replica and reference areas for 1 mV sigma are still open.
     - gm over the 30 seeds at tt (pending: ``gm_offset_seeds``).
   * - R8
     - The floating class-AB PMOS with its n-well on VDD needs 1.74 V of gate stack at ss_cold.
     - serious
     - MAB1, MF1 and the stack device MFP2 each sit in their own n-well on their source.
     - openloop and stability at ss_cold, which print the output currents: 47 uA in each output device at VREF at ss_cold.
   * - R9
     - The stability budget used 300 uS where the bias point gives about 450 uS.
     - minor
     - Budget at 450 uS and about 15 pF of Miller capacitance.
     - stability bench: unity-gain frequency at mid-supply 3.19 MHz at tt, gm bench: 445 uS at tt.
   * - R10
     - Added tail current drains the summing branches, so the output quiescent current moves from about 62 to 123 uA over common mode.
     - minor
     - Half of each added current is mirrored into the folding nodes of its side (MFC1 to MFC4).
     - stability bench prints both output currents at five common modes.
   * - R11
     - Gain read against the VREF source gives 7.36 at gain 8.
     - minor
     - Gain is (OUT - VREF)/(INP - VREF) at the pins.
     - function bench: worst gain error 0.08 % at tt and 0.74 % at ff_hot.
   * - R12
     - Offset judged at mid-supply only misses the single-pair ends.
     - minor
     - The offset row runs at CM = 0.1 V, VDD/2 and VDD-0.1 V.
     - offset row: 1.02 mV sigma worst, at VDD-0.1 V.
   * - R13
     - At ff_hot the P folding nodes must stay at or below 0.15 V at CM = 0.1 V, and the output carries 111 uA there.
     - minor
     - ff_hot column in the headroom notes of input_stage, and the phase-margin sweep reaches CM = 0.1 V with the load to VREF.
     - gm and stability benches at ff_hot. gm flatness still misses there (pending).
   * - R14
     - The kit flip-flops can wake in test mode if RSTN is high while VDD ramps.
     - minor
     - RSTN is held low during every ramp in the benches, and the README says it must be.
     - function, supply and startup benches. The reset test comes with the test logic (pending: ``logic``).
   * - R15
     - A probe that drives INN removes INN's capacitance from the return path.
     - minor
     - Superseded by R17: the probe sits at the amplifier output.
     - stability bench.
   * - R16
     - VTAIL was the diode of the N tail monitor, which biases the N replica, so 100 pF of tester on ATEST would add a pole near 300 kHz inside the gm loop. No bench ran test mode.
     - serious
     - VTAIL comes from its own mirrored diode (MDN3, MVT) outside the loop. The test-mode row waits for the test logic.
     - gmloop bench (the loop holds no ATEST load). Test-mode row pending (``test_mode_row``).
   * - R17
     - A series voltage probe between the gate and INN measures A beta + sRC instead of A beta/(1 + sRC), so it leaves out the INN pole.
     - serious
     - The probe is placed between the amplifier output, with its load, and the node that feeds the string and the gain-1 gate. The bench also prints the gate-probe reading for comparison: 69.6 against 67.5 degrees at gain 2 (tt), 73.7 against 72.1 (ss_cold), 66.0 against 63.4 (ff_hot).
     - stability bench at every gain and corner.
