Buffer enable and clk_en retiming (not adopted yet)
===================================================

A power-down on en and a clk_en gate were drawn on the buffer and simulated on a hand-written bench of one buffer driven by two 4 GHz sines (0.62 V differential peak, 25 uA into ibias, vb_tap at 1.0 V, clkinv_4 and 30 fF on the output, schematic, tt only). clk_en was switched sixteen times, 1 ns plus a sixteenth of the period apart, so that each polarity met eight phases of the output.

The draft kept the front of the buffer and added the enable and the gate after the driver:

- en low opened the mirror's diode and copy through series pfets, pulled the tail reference low, opened each feedback resistor with a transmission gate and pulled each self-biased input low. With the oscillator stopped the output sat at 0 V. The buffer drew 26.7 uA, which is the bench's ideal 25 uA source pulling ibias below ground; the bias cell's sink would stop at ground instead.
- The driver's output c3 went through a NOR gate with a hold signal, and clk_en reached hold through two static master-slave flip-flops clocked as c3 rises, so that hold should move only while c3 is high and the output already low.

The gate did not hold its timing. With minimum flip-flops the slave nodes settled at mid levels within a 125 ps half period, and with the clock inverter and the last slave widened hold still moved 90 to 130 ps after c3 rose, at or after c3 fell, so 2 to 3 pulses shorter than 100 ps (the shortest 70 ps) got through at tt and some clk_en edges were lost. ss_hot and ff_cold were not run.

What is left to try: clocking the last slave from s1 and s1b, which lead c3 by the driver's delay, a smaller hold device in the NOR gate with a faster hold driver, and then the three corners and the quad rows.

The pulse count that the quad bench will need, quad.short_pulses, is in the bench with its tests.
