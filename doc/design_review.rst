Design review
=============

The plan was reviewed before any design work by working concrete cases through it, and a second review of the plan added two cases (R16 and R17). A review of the first circuit, simulated at the three corners with fixed mismatch seeds, added R18 to R36. A review of the first release added R37 to R43, and a review of the plan for the gain range below unity added R44 to R52. R53 is a supply case found on the circuit with the second range, R54 a case in the documents, and R55 and R56 cases of the test pin's benches and datasheet. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures come from ``signoff run signoff/amprailgain.toml`` on the schematic netlists unless a row names another run.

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
     - The counter saturates one past a frame and is held at zero while CSN is high. The frame is checked on every SCK edge into a flag set only by the 18th bit of a frame with the key, and CSN rising commits the route when the flag is set. Taking the count at CSN rising instead raced its own clear ("Test frame lost to the counter clear").
     - Logic bench with frames of 17, 18, 19, 36 and 50 bits, wrong keys and 400 random frames, on the RTL and the synthesised netlist (row ``logic_bench``); the planted fault ``frame_check_off_by_one``; the test_mode rows, with a wrong key and a 19-bit frame on the transistors.
   * - R3
     - Gain gates of plain pfet_01v8 and a body-raised NMOS are open from about 0.88 to 1.2 V at ss_cold.
     - serious
     - lvt devices in every fb_string and testmux gate, sized for 1 kOhm or less.
     - fb_string bench and the project row ``gate_resistance``: 856 Ohm worst at ss_cold (gain 1 gate, OUT = 0.88 V).
   * - R4
     - Plain Miller compensation leaves a right-half-plane zero on the output pole.
     - serious
     - Miller MIM caps to X2 and Y2 with res_high_po nulling resistors. The cascoded form of the first cut went into a limit cycle on large steps ("Limit cycle of the cascoded Miller compensation").
     - stability bench at every corner: 64.2 degrees worst at gain 1 (ff_hot).
   * - R5
     - With 20 um2 input devices and 40 um2 sinks, 1/f noise gives about 89 nV/rtHz at gain 8.
     - serious
     - Input devices of 173 um2 (N, 192/0.9) and 648 um2 (P, 216/3), summing sinks of 880 um2 (176/5) and sources of 2000 um2 (400/5). The first cut had 77, 288, 600 and 1500 um2; the areas grew with the offset-step work of R6.
     - noise bench, which lists the five largest contributors: 18.5 nV/rtHz worst (ff_hot), with the gain-8 string resistor, the summing sinks and the N pair on top at tt.
   * - R6
     - The offset step between the pairs sets THD at gain 1. Pairs sized only for the offset row give -54 dB at 2 sigma.
     - serious
     - Pair areas above. A THD row over the 30 offset seeds is not built yet.
     - THD over the 30 seeds at tt (pending: ``thd_offset_seeds``). The nominal thd row is at -69.2 dB worst (ff_hot).
   * - R7
     - Quarter-scale replicas read their own offset as gm error, and N and P pairs compress differently at VLDM.
     - serious
     - VLDM lowered to 25 mV with matched drain voltages in the integrator ("Systematic error of the constant-gm loop"). Replica and reference areas for 1 mV sigma are still open.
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
     - Every whole-circuit bench holds RSTN low during its ramp, or throughout when it starts from an operating point. The reset test (row ``logic_reset``) counts unknown outputs after RSTN falls from unknown flip-flops. The datasheet states the rule.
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
   * - R18
     - The core leaves saturation at the ends of the range at ff_hot: the P pair has 164 mV at CM = 0.1 V, MPC1 and MPC2 are in triode at every CM, the P references have 60 mV.
     - serious
     - The sources and sinks sit a PTAT drop s = IREF/2 x 77 to 89 kOhm from their rail, and the cascode gates are replicas of the cascodes on that drop (bias: MCN1, MCN2, RCN, MCP1, MCP2, RCP). The P pair went to 216/3, which raises TP at ff_hot. The monitors drive flipped followers ("Tail monitors in triode at the common-mode ends").
     - margin bench, row core_saturation_margin (every core device, 0.1 V to VDD - 0.1 V in 50 mV steps, every corner).
   * - R19
     - The integrator's gain leaves 3.5 % of gm error at the low end at tt.
     - serious
     - The comparison is a folded cascode with output INT, local cascode biases VCPO and VCNC, and a degenerated MADD ("Comparison stuck at full added current").
     - margin bench, row loop_residual (at most 1 %); gmloop bench prints the DC loop gain (dc_gain_min_db).
   * - R20
     - The N monitor runs in triode near the top, so it reads 5 % low against its tail.
     - serious
     - Flipped-follower drains for every monitor ("Tail monitors in triode at the common-mode ends"), and repeated unit devices for the added-current tails ("Mirror ratios off by up to 17 %").
     - margin bench prints monitor_dev_pct, the scaled monitor current against its pair's wherever the pair carries half its mid-supply current or more. It reads 1 to 1.7 % at the turn-off edge of the N pair and is not held to a row.
   * - R21
     - The top cascode is in triode at ff_hot because X2 = VDD - VSG(MOP) sits above FT2.
     - serious
     - FT sits s below VDD and MOP is 30/0.5, so VSG(MOP) at its idle current covers s and the cascode's VDSAT at ff_hot ("Summing circuit out of saturation at ff_hot").
     - margin bench (MPC2 over the follower's whole output range), openloop bench.
   * - R22
     - The gm bench holds X2 and Y2 where the amplifier does not.
     - minor
     - The gm bench loads the core with the output stage as a closed follower, so X2 and Y2 sit at the amplifier's own operating point, and reads gm from a current stepped into them in one transient (doc/gm_bench.md). The AC form with X2 and Y2 shorted by 1 F is kept as its known-answer check.
     - gm bench, tests/test_gm_method.py.
   * - R23
     - Mismatch in the comparison moves gm: 5 to 17 % over ten seeds at tt.
     - serious
     - Replicas and references at the main pairs' density and finger width with about three times their L (N 160/3, P 144/8, about 0.38 mV of pair sigma), each quad drawn over two rows, about 30 mV of drive from a string 1.41 um wide, long monitor tails, 80/8 follower devices and 120/16 or 152/16 subtracting sources. The comparison mirror stays 24/10 (0.44 mV) for the loop's phase margin ("gm error from the replicas' drive", "gm spread under mismatch on the extracted core").
     - row gm_offset_seeds, 30 seeds at each corner on the extracted core, levels at most 100 mV apart.
   * - R24
     - The start-up circuit never releases, leaking 1.8 % of the reference and making the bias supply-sensitive.
     - serious
     - Two pfet_01v8 of 0.5/20 in series pull SU up by about 0.3 uA and MSU2 holds SU within 30 mV of VSS, so MSU3 is off. The reference moves 5.6 % from 1.62 to 1.98 V at tt.
     - startup bench, row startup_release (at most 0.1 % of IREF), on fast and slow ramps.
   * - R25
     - The THD script has a -103 dB floor.
     - minor
     - Cubic interpolation of the uneven record.
     - tests/test_thd.py, a known -110 dB harmonic read within 0.01 dB.
   * - R26
     - RSTN drives nothing yet.
     - minor
     - RSTN clears the test mode, the frame flag, the counter and the shift register.
     - Rows ``logic_reset`` and ``logic_bench`` (RSTN in test mode). A start-up case with RSTN released early is not built, because the state that the kit's flip-flops take at power-up in ngspice comes from the operating point, not from the silicon, so it would show nothing about a real part.
   * - R27
     - The gmloop bench overstates the loop's bandwidth, and the loop has too little gain (DC loop gain 3.85).
     - serious
     - Double injection at the core's INT and INTG pins, checked on tests/cases/gmc_loop.sp. The loop now has 40 dB or more of DC gain at every CM and corner.
     - gmloop bench, rows gm_loop_stability and gm_loop_bandwidth, and dc_gain_min_db.
   * - R28
     - THD under mismatch has 1.5 dB of margin.
     - serious
     - Input pairs of 173 um2 (N) and 648 um2 (P) a device for the offset step between the pairs.
     - row thd_offset_seeds, 30 seeds at each corner.
   * - R29
     - The open-loop gain collapses at the ends of the output range (20 dB at ff_hot).
     - serious
     - Cascodes in saturation over the whole output range, cascodes at L = 2, a lower idle current in the NMOS at the top rail, longer summing sources. These left about 57 dB at OUT = VDD - 0.1 V against 70 dB after three recorded attempts ("Open-loop gain at the ends of the output range"); R37 closes the row.
     - openloop bench (worst over CM and OUT), row dc_gain, and the function bench at each gain (row function), whose levels at gains 2 to 8 stop short of the range's ends (pending function_range_ends).
   * - R30
     - The test mux disturbs the loop when it is off: 2.27 uA into VSTEER with ATEST at VDD at ff_hot.
     - serious
     - Series gates with the middle node clamped to VSS when off, long inner PMOS, switched well.
     - rows test_mux_off_leakage and test_mux_cross_leakage; the gm bench runs with the mux off and ATEST at VSS and at VDD (dev_atest_vss_pct, dev_atest_vdd_pct).
   * - R31
     - The output quiescent current collapses at the top of the CM range because the P pair's fixed tail is not compensated.
     - serious
     - Both pairs' whole tail currents are taken from their folding nodes by monitor copies (MFC1 to MFC4), so the branch current and the class-AB bias hold over CM.
     - openloop bench, row output_quiescent (at most 25 %).
   * - R32
     - Supply current judged at one common mode.
     - minor
     - The supply bench steps CM from 0.1 V to VDD - 0.1 V in steps of at most 50 mV, with 10 kOhm and 10 pF and with 10 pF alone, takes the worst, and leaves out the current delivered into the load.
     - supply bench, row supply_current.
   * - R33
     - Start-up is called settled without its end state.
     - minor
     - Settled means VBN and the supply current within their windows and OUT within 2 mV of INP, held to the end of the run.
     - startup bench, and the planted fault startup_dead, which puts MSU3's gate on VSS.
   * - R34
     - Noise and output offset labels.
     - minor
     - The noise bench refers the output noise by the gain at the pins (gain_pins), and openloop prints out_from_vref_mv in millivolts.
     - noise and openloop benches.
   * - R35
     - The nulling resistors are smaller than 1/gm of the idle output device at the ends.
     - minor
     - RZP and RZN are about 4 kOhm (res_high_po_1p41, L = 16.2), above 1/gm of the idle device (3.2 kOhm at ss_cold).
     - stability bench at every corner and common mode. A double-injection check of its output probe at ff_hot read within 1.2 degrees of the single probe.
   * - R36
     - The folding nodes overload on large steps: 47 mV of overshoot at ss_cold.
     - minor
     - The branch current is above half the pair's largest tail, and the whole tail is compensated.
     - function bench, step_overshoot_mv on a 0.1 V to VREF step at gain 1.
   * - R37
     - The open-loop gain record blamed the output stage and called gain boosting out of reach. At ff_hot with CM = OUT = VDD - 0.1 V the first stage gave 68.5 dB and the output stage -11.2 dB, and the row was also missed with OUT = 0.1 V (67.4 dB).
     - serious
     - The output-side cascodes MPC2 and MNC2 are gain-boosted by current-mirror auxiliaries with inputs of the opposite type, inside input_stage and drawn with the core. The record ("Open-loop gain at the ends of the output range") gives the split by stage and the boost.
     - openloop bench at every corner, row dc_gain.
   * - R38
     - The class-AB control barely throttles MOP with OUT low: MOP keeps 118.5 of 124.9 uA at ff_hot and MON sinks 207 uA in triode.
     - serious
     - MAB1 at 14/1 in moderate inversion with MFP2 at its density ("Throttling the idle output device against the summing headroom"). A deeper throttle would take the boosted cascode's VSD at ff_hot.
     - openloop bench, which prints the idle device's current at both output ends at every corner (idle_low_pct, idle_high_pct).
   * - R39
     - The pending row on the MIM instances named no defect: the kit's cap_mim_m3_1 is scaled by MF.
     - minor
     - Row deleted.
     - signoff/pending.
   * - R40
     - The margin bench checked only the core, with OUT = CM, and MAB2 sat in triode at ss_cold with OUT at the top.
     - minor
     - The bench sets OUT to 0.1 V and VDD - 0.1 V at each common mode as well as the follower point, and probes the boosters, the output stage and the bias. MAB2 6/1 with MON 120/0.5 keeps its margin.
     - margin bench at every corner, rows core_saturation_margin and output_saturation_margin.
   * - R41
     - The open-loop gain was read at 10 Hz, where a boosted first stage has already rolled off.
     - minor
     - openloop and the model's open-loop deck read the gain at 0.1 Hz.
     - openloop bench; model bench.
   * - R42
     - The stability post-processing set no number of sweeps, so a missing common-mode point would pass unseen.
     - minor
     - The post asks for exactly five gain-1 sweeps and three sweeps at gains 2, 4 and 8.
     - stability bench.
   * - R43
     - Stale notes: the top summing drop at ff_hot, VSG(MOP) at idle, and the device areas in R5.
     - minor
     - Notes in input_stage, output_stage and bias, the summing-headroom record and R5 give the simulated values.
     - reading.
   * - R44
     - An attenuator in front of the non-inverting input for the gains below unity needs a bottom gate of about 19 Ohm, which leaks about 0.5 uA out of INP in the first range at ff_hot.
     - serious
     - The range below unity is inverting, with INA at VREF, RF from OUT and RIN from INP into INN. In the first range INN follows INP, so the open RIN taps have only the offset across them. The gates at INN and the VREF gate are nfets alone, whose leakage at VREF is small, and the T-switch's middle-node switch is 1/0.5.
     - rows inp_current (whole circuit from power-up) and subunity_inp_leakage (the leaf alone), at every corner.
   * - R45
     - The leakage of an open bypass gate with INP at a rail moves INA by about 0.2 mV at -1/16, 1.6 % of gain error.
     - serious
     - The bypass is a T-switch whose middle node is held at VREF in the second range, and the VREF gate at INA is 1 kOhm or less.
     - rows subunity_gain (INP over 0.1 V to VDD - 0.1 V at every corner) and subunity_vref_gate_resistance.
   * - R46
     - Shutdown would leave about 13 uA flowing in the replica drive string and the VSTEER and VSR dividers.
     - serious
     - Series switches in each string, matched between the two dividers, and INT pulled to VSS, in the shutdown mode.
     - Shutdown is not built in this release; its rows will cover the case.
   * - R47
     - A high source resistance at an amplifier input couples through the pairs' gate capacitance into the feedback factor: in the inverting range INN sees RF in parallel with RIN, 41 to 58 kOhm at tt.
     - serious
     - A capacitor of about 2.5 pF across RF cancels the pole, and the VREF gate at INA is 1 kOhm or less.
     - row subunity_margin at every gain of the range and every corner, by double injection at the amplifier's output with the load past the break, since the load current into VREF is a second path around the amplifier in this range.
   * - R48
     - An attenuator at the non-inverting input leaves the input pairs crossing their transitions, so the offset step acts on half of a 1.3 Vpp artefact.
     - serious
     - The inverting range, with INA at VREF.
     - row subunity_thd at every corner.
   * - R49
     - An NMOS-input auxiliary in its own well puts its tail above the gate voltage that a long MPC2 needs at ss_cold.
     - minor
     - Current-mirror boosters, so the input drains sit on the diodes, with plain nfet_01v8 inputs and their body on VSS for MPC2's booster ("Five-transistor boosters in triode at the corners").
     - margin bench, which probes every booster device over common mode and output level.
   * - R50
     - Shorter cascodes give back boost, about 12 dB of 30 dB from L = 2 to 0.5 um.
     - minor
     - The boosted cascodes are at L = 1 (MPC2 240/1, MNC2 120/1) and the boosters give 25 to 35 dB.
     - openloop bench, row dc_gain.
   * - R51
     - The boosters' current on top of 350.8 uA at CM = 0.1 V would break the supply row unless it comes out of the loop's overhead.
     - minor
     - The boosters take about 15 uA at tt. The new class-AB pair idles at 71 uA in each output device where the old one took 80, and the bias gives back 6.8 uA (R53), so the loop keeps its overhead (notes in input_stage).
     - row supply_current.
   * - R52
     - A 30-seed gain-error row of the second range on the whole circuit at three corners would add about 90 whole-circuit transients.
     - minor
     - The ratio of RIN to RF is seeded on the passive bench of the leaf, and the whole circuit runs the nominal case.
     - rows subunity_ratio_seeds (30 seeds at every corner) and subunity_gain.
   * - R53
     - With 10 pF alone the output stage idles at full quiescent current, and the supply reached 361.6 uA at tt.
     - minor
     - Cascode-gate branches of bias at IREF/2, replica drive string at half current.
     - row supply_current, both loads over CM.
   * - R54
     - Datasheet results from runs before the boosted cascodes, the open-loop gain called missed, the gain's reference unstated.
     - minor
     - Tables rerun at 448b754 and b3b7aec; VREF's current stated.
     - make results, make characterize.
   * - R55
     - The test-pin row and curve read ATEST settling after a route was selected, on a sweep too fast for VTAIL.
     - minor
     - Each route holds 80 us, then sweeps in 240 us.
     - test_mode bench, row test_mode_transition.
   * - R56
     - The datasheet's wait after selecting a route missed the VTAIL route selected with ATEST at VSS, where only the tail monitor's current charges the pin.
     - minor
     - The wait is the longest of four selections from VSS.
     - test_settle bench, make characterize.
