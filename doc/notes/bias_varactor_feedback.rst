Bias runaway through the varactor gate biases
=============================================

In the first loop runs at tt the supply power climbed from 30 to 45 mW over 80 ns, and the tank amplitude grew with it. The oscillator bench at ff_cold showed the same climb, with the QVCO current rising from 8.8 to 10.9 mA within 35 ns. The bias cell alone, run for 3 us from its operating point, stayed still.

The cause was the ladder that made vb_var0 to vb_var2. It returned its current through the reference resistor, and vb_var0 was a tap inside that resistor. The varactor gates are AC-coupled to the tank, so as the amplitude grows they pump charge into their bias resistors. That charge flowed into the reference resistor, raised every output current, raised the amplitude, and pumped more charge. Feeding vb_var0 to vb_var2 from ideal sources in the same deck stopped the climb, while feeding vb_tap from an ideal source did not.

The varactor biases now come from a string of their own, fed by a mirror of the core current and returned to vss, with 1 pF of MIM on each tap and on vb_tap. With the same oscillator deck (band 4, vctrl 0.85 V, 120 ns at tt), the QVCO current now stays at 6.84 mA from 16 ns to the end, within 0.2 %. The bias start-up time rose from 0.30 to 0.67 us at tt because of the new capacitors.
