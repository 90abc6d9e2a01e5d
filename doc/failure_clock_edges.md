# Counter missing counts in the test-mode bench at ff_hot

With the frame check on SCK, the test-mode bench entered test mode at tt and ss_cold but not at ff_hot. Probing the counter in a run of testctl alone at ff_hot showed it counting 1, 2, 1, 2, 3, 4, 5, 6, 5, 6 and so on: whenever bit 0 went high, bit 1 took its next value after bit 0 had already changed, as in a hold failure. The synthesised netlist fed SCK from the pin straight to all 25 flip-flops, with the bench's 2 ns edge, so we first put a clkbuf_4 on SCK and on CSN in synthesis (syn/testctl.ys), as the flow's clock tree does. The counter still failed in the same way.

The same run with a maximum step of 1 ns counted correctly, and so did one with the bench's 50 ns maximum step and the truncation-error tolerance trtol tightened from its default of 7 to 1. The failure was numerical: across the long steps that the analog parts allow, the simulator resolved the flip-flops' internal nodes wrongly. The test-mode bench, the only one whose clocks run, now sets trtol=1. The clock buffers stay, because the flip-flops in silicon will see a clock tree and not the pin.
