Tail mirror mismatch in the CML-to-CMOS buffer
==============================================

The buffer's tail is a copy of ibias through a 1:1 pfet mirror and an nfet
mirror of 20. With the first cut's 2 um devices at minimum length, the tail
current alone gave 0.65 ps of delay sigma at ss_hot, more than the input pair
(schematic, sixteen buffers on one sine source, the kit's mismatch switched on
only in the mirror, seed 1, run by hand). The tail current sets the amplitude
and shape of the pair's clipped output, and the self-biased inverter after it
crosses that waveform off its centre, so a tail that is a few percent high
moves the edge.

The mirror devices are now 4 um by 1 um and the tail 80 um by 1 um. In the same
run the mirror's share fell to 0.14 ps. The supply current is unchanged.
