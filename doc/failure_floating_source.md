# Floating current source in triode at ff_hot

The floating current source MF1 and MF2 copies the class-AB pair and shared its gate bias VFP. That bias matches MOP, but MF1's source is X1 = VDD - VSG(MPS), and the wide summing sources have a much lower VSG than the narrow output device. At ff_hot MF1 took the whole branch current with 70 mV less than its VDSAT across it. MF1 now has its own stack in bias (MFQ1, MFQ2, MFQ3), where MFQ1 copies a summing source, so MF1 carries half the branch current whatever X1 is.
