PFD reset overlap
=================

The up and dn pulses overlap for 247 ps at zero phase error at tt, 348 ps at
ss_hot and 174 ps at ff_cold (schematic, pfd_cp testbench at each corner, with
the steering switches of the pump's static-offset fix). The
block table of *bloquad architecture* (section "Blocks and ports") asks for
about 150 ps.

Most of the overlap is the path through the kit parts themselves: clock to q
of ``sky130_fd_sc_hd__dfrtp_1``, the ``nand2_1`` and reset to q. Shorting out
the two reset-delay inverters lowered the overlap at tt by only 18 ps, to 214
ps (schematic, pfd_cp testbench with an earlier pump), so the inverters cost
little. They are kept because they hold ``reset_b`` low after q has fallen, so
that both flip-flops see a full reset pulse.

The overlap sets the charge that up and dn mismatch leaves on the filter at
lock. At 240 ps the reference spur estimate is about 4 dB above the 150 ps
figure of the spur budget (*bloquad architecture*, section "Budgets"), which
still leaves more than 30 dB to the specification's limit.
