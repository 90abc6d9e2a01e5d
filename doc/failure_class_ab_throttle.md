# Throttling the idle output device against the summing headroom

The class-AB control barely throttled MOP with OUT at the bottom, because MAB1 (40/0.5) was in weak inversion and rose by only 44 mV when it took the whole branch. A first fix set MAB1 to 10/1 and MFP2 to 3.55/1, the same density, which throttled MOP to 58 to 77 % of idle. With MOP throttled, X2 rises toward FT2, and at ff_hot with OUT = 0.1 V the boosted cascode MPC2 was left 27 mV over its VDSAT. The first stage lost 7 dB there. MAB1 at 14/1 with MFP2 at 5/1 throttles to 60 to 80 % and keeps MPC2 above 80 mV.

The margin bench, once it also covered the output stage and bias over the output level, showed MAB2 (3/1) in triode at ss_cold with OUT at the top, where it carries the whole branch and X2 - Y2 is only 0.17 V. A wider MAB2 alone left it 13 to 31 mV short, and each step weakened the throttle of MON. MON at 120/0.5, twice its old width with MFN1 scaled with it, needs less VGS at the top end, which lowers Y2 and gives MAB2 56 mV of margin with MAB2 at 6/1. The floating current source of the summing circuit (MF1, MF2) and its stack (MFQ2) copy the new pair, so Y1 tracks Y2.
