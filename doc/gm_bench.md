# The gm bench

benches/gm.sp measures the total input transconductance of the core over common mode, with the output stage as its load and the test mux present and off.

## Method

The amplifier is a follower into 10 kOhm and 10 pF, so X2 and Y2 sit at its own operating point at every level. One transient carries every common-mode level as a segment of 35 us: the level ramps in over its first 4 us, and a current into X2 and Y2 together (half into each) ramps from -1 to +1 uA at the start of the segment and back at its middle. The core must take that current up, so

    gm = 2 uA / (step of INP - INN between the two halves)

with INP - INN read 1.5 us before each turn of the current. ATEST is held at VSS, and with levels = 2 the whole transient is repeated with ATEST at VDD.

The earlier form of the bench ran an AC analysis at each level. Under the simulator's HSPICE compatibility mode, which the sign-off sets, every operating point is solved from scratch by gmin stepping, even inside a DC sweep; on the extracted core that took 3 to 8 s a level, so one run of 65 levels took about ten minutes and the 90 seed runs would not fit in CI. The transient needs one operating point and took 25 s for 15 levels at ss_cold on the extracted core (`signoff sim signoff/amprailgain.toml gm --corner ss_cold --at step=0.1 --at levels=1 --samples 0`).

## Checked against a known answer

The AC form is kept as benches/gm_ac.sp: 1 F from X2 and Y2 to ground and a DC-only follower give the small-signal current exactly, for the circuit as simulated. tests/test_gm_method.py runs both on the schematic at tt with 100 mV steps and fails if one level differs by 0.2 % or more or the deviation over common mode by 0.1 % or more. Run by hand at all three corners on the schematic with 100 mV steps, the largest difference at one level was 0.089 % at tt, 0.100 % at ss_cold and 0.097 % at ff_hot, and dev_pct differed by 0.034, 0.062 and 0.044 % (absolute). A 50 us segment halved the difference at ff_hot, and half the current doubled it, so the rest is settling, which a longer segment buys at 40 % more time.

## Grid

The levels are spaced evenly from 0.1 V to VDD-0.1 V over an even number of intervals no wider than the step that the row sets, so both ends and VDD/2 are always levels. gm_flatness and gm_flatness_core use steps of at most 25 mV with ATEST at each rail, and the seed row gm_offset_seeds steps of at most 100 mV with ATEST at VSS (17 levels at 1.62 and 1.8 V, 19 at 1.98 V). The margin bench uses the same rule with 50 mV. tests/test_cm_grid.py checks the rule at the three supplies.

The first form of the grid was 0.1 V plus whole steps. It stopped short of the top end wherever VDD - 0.2 V was not a whole number of steps: at 1.62 V it ended at 1.50 V, 20 mV short, and with 100 mV steps at 1.98 V it ended at 1.80 V, 80 mV short, so the P pair's last stretch before it turns off was never looked at. The figures of the CI run at commit 6c23c67 and of every earlier run come from that grid.

The seed row's limit allows for the levels it skips. On six seeds at ss_cold on the extracted core, with the replicas and string as now drawn, the 25 mV grid read at most 0.47 % more than the 100 mV levels within it (`signoff sim signoff/amprailgain.toml gm --corner ss_cold --at levels=1 --at step=0.025 --samples 6`). This was measured on the first grid, whose 100 mV levels were a subset of the 25 mV ones, and has not been run again on the present one, whose coarse levels are no wider apart. The misses of 0.41 and 0.47 % came in seeds whose deviation was under 2 %, with the peak in a transition between the pairs; in the two seeds over 5 % the peak sat at the P-only end and the miss was 0.02 % or less. The seed row's limit is therefore 9.5 %, the specification's 10 % less the largest miss seen.
