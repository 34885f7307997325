Complementary paths in the CML-to-CMOS buffer (not adopted)
===========================================================

The buffer in the product is still one lvt pair, a self-biased inverter with a matched dummy on the s0b side and a driver, two buffers a tank. A buffer of one pair a tank with two complementary output paths, each an ac-coupled self-biased inverter, a second such inverter and a NOR gate into the load, was drawn and simulated, together with a power-down on en_vco and a clk_en latch pair retimed on each output. It was not adopted, and the quadrature_mismatch rows stay open. The power-down and the clk_en retiming were built later on the product's buffer (note "Buffer enable and clk_en retiming").

On a hand-written bench of eight buffers on one 4 GHz sine at ss_hot (sixteen outputs, clkinv_4 and 30 fF each, the kit's mismatch of sample 1, schematic), the delay sigma after removing each polarity's mean was:

.. list-table::
   :header-rows: 1

   * - Buffer
     - Delay sigma (ps)
     - Current a tank (mA)
   * - the product's buffer, one per output
     - 0.70
     - 2.72
   * - complementary paths with a 2 and 6 um cross-coupled pair between the second inverters, wider first inverter
     - 0.49
     - 2.82
   * - complementary paths without the pair
     - 0.66
     - 2.75

Sixteen outputs leave each sigma uncertain by about 18 %.

The cross-coupled pair is what lowered the spread, but in the oscillator bench it turned the two self-biased paths into a relaxation loop: clk0's delay swung by 11 ps, and by 22 ps without decaying with smaller coupling capacitors. Without the pair the spread is no better than the product's buffer. In the quad bench at ss_hot (nominal devices) the version without the pair left a quarter error of 1.14 degrees, from clk180 running 1.43 ps ahead of clk0 while the coupling networks still settled from the tank's start, against 0.13 degrees with the product's buffer.

The power-down worked in that run: with en_vco low the outputs sat within 0.005 % of vdd and the three buffers drew 0.64 uA. The clk_en retiming did not: its hold node took about 0.4 ns to switch, and the outputs showed 7 to 9 pulses shorter than 100 ps each after clk_en rose.

What is left to try: second stages coupled at DC so the two paths can be cross-coupled without a slow loop of their own, a tapered driver after each retiming latch, and a steeper output edge, since the load inverters' own thresholds spread 15 mV and move each output by about 0.5 ps (note "Quadrature error with mismatch").
