Settling time after the restart
===============================

The order part of the vco testbench first read the restart lag 40 ns after
en_vco rose. At ss_hot the oscillator in band 0 grew again from the residue
that the decay had left on the tanks (0.33 mV), and it reached 0.05 V of
differential amplitude only about 30 ns after en_vco rose. The 40 cycles that
the lag was taken over began before that, on a tank still growing, and the
amplitude check of the window did not see it, because it compared only the
largest swing of the whole window with the minimum (schematic, ss_hot).

The run now goes on for 60 ns after en_vco rises, and the lag measurement also
checks the amplitude of the first four cycles of its window, so a window that
starts on a growing tank is refused instead of read. The sequencer's own
settling time of 0.5 us is far longer than either figure.
