# Test frame lost to the counter clear

The first serial port committed a frame on CSN rising by reading the bit counter at that edge. CSN high also clears the counter, so the commit register raced the clear through the counter's reset-to-Q arc and the compare logic. Static timing gave the path 0.49 ns of hold slack at the fast corner, and the Icarus benches passed, since a nonblocking clear lands after the commit in RTL and gate-level simulation alike. In the whole-circuit test-mode bench at tt the clear won: the counter held 18 and the shift register the key and route just before CSN rose, and the route register still did not change.

That run used ngspice's default truncation-error tolerance, which later proved too loose for the kit's flip-flops ("Counter missing counts in the test-mode bench at ff_hot"), so the lost commit may have been partly numerical. The race is real either way, and 0.49 ns is a thin margin on a path that one clock edge both launches and captures.

The frame is now checked on every SCK edge into a flag, set only on the 18th edge of a frame with the key and a route other than 11, and CSN rising commits the route when the flag is set. Nothing that the commit reads changes at CSN rising, and the flag's path from SCK to CSN has the 25 ns that the serial timing gives. The test_mode rows now show both routes and the invalid frames on the transistors at every corner.
