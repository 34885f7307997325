Plant sampled the outputs of the previous case
==============================================

Run alone, the case with three reversed starts ended in the ORDER fault as
intended. Run after a case that had locked, it locked instead, and the plant
counted four starts. Every case shares one Icarus run. The new case's plant
sampled en_bias and en_vco in its first reference cycle, before the reset that
the case had just asserted had reached them, saw the oscillator of the locked
case still enabled, and spent one of its reversed starts on it.

The harness now waits 1 ns after asserting reset before it samples the logic for
the first cycle. Every case in ``tb/test_logic.py`` now passes in one run with the
others.
