Settling of the buffer taps in the quad testbench
=================================================

The quad testbench starts the oscillator as the vco testbench does, with the I
tank 50 mV apart and a kick on the Q tank. The step reaches the buffers' input
taps through their coupling capacitors and decays through the tap bias
resistors. With 25 kohm there, the I buffers' inputs still held 2.3 mV of
differential offset at 10 ns, and in a 16 ns run the worst quarter period was
still falling by about 0.05 degree a nanosecond at its end, from 0.75 degree at
8 ns to 0.25 degree at 16 ns (schematic, tt, band 4, vctrl 0.79 V).

The tap resistors are now about 15 kohm (l = 2 um), which adds about 1 % to a
tank's loss. In the quad testbench (schematic, 16 ns runs, quarter periods over
the 8 cycles before each time) the worst quarter period settles as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - 8 ns (deg)
     - 12 ns (deg)
     - 16 ns (deg)
   * - tt
     - 0.39
     - 0.16
     - 0.10
   * - ss_hot
     - 1.34
     - 0.51
     - 0.11

The ss_hot tank is still growing during the first 10 ns, so the buffers see a
changing amplitude there as well. The testbench reads the edges over the last
16 cycles of 16 ns. The residue of the start is the same in every mismatch
sample, so it shifts all the samples of a corner together.
