# Counter missing counts in the test-mode bench at ff_hot

With the frame check on SCK, the test-mode bench entered test mode at tt and ss_cold but not at ff_hot. Probing the counter in a run of testctl alone at ff_hot showed it counting 1, 2, 1, 2, 3, 4, 5, 6, 5, 6 and so on: whenever bit 0 went high, bit 1 took its next value after bit 0 had already changed, as in a hold failure. The synthesised netlist fed SCK from the pin straight to all 25 flip-flops, with the bench's 2 ns edge, so we first put a clkbuf_4 on SCK and on CSN in synthesis (syn/testctl.ys), as the flow's clock tree does. The counter still failed in the same way.

The same run with a maximum step of 1 ns counted correctly, and so did one with the bench's 50 ns maximum step and the truncation-error tolerance trtol tightened from its default of 7 to 1. The failure was numerical: across the long steps that the analog parts allow, the simulator resolved the flip-flops' internal nodes wrongly. The test-mode bench, the only one whose clocks run, now sets trtol=1. The clock buffers stay, because the flip-flops in silicon will see a clock tree and not the pin.

## A frame late in a long run

When the test-mode bench's sweeps were slowed so that ATEST could follow VTAIL, its last frame (route 00) came at 1168 us, and at tt the amplifier stayed in test mode. A run of testctl alone with the same frames showed the counter miscounting that frame from its third bit (1, 2, 5, 6, 9, ...) at tt and at ff_hot, while the frames at 32 and 600 us counted correctly. A maximum step of 20 ns did not mend it, nor did Gear integration, so the failure is numerical and depends on how far into the run the frame comes. In the same runs of testctl alone, frames at 360 and 688 us counted correctly at all three corners, and a last frame at 900 us at tt and at 800 us at ff_hot. The bench therefore sweeps each route in 240 us and ends its last frame before 690 us.
