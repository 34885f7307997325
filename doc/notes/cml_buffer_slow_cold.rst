CML-to-CMOS buffer at slow process and -40 C
============================================

The buffer converts the pair's resistor-loaded output through an ac-coupled,
self-biased inverter. With the standard pfet_01v8 in that inverter, the buffer
after the divider failed the swing test at ss, -40 C and 1.71 V (passives low).
That crossing is outside the three signoff corners and was run with the
cml_div2 testbench's decks by hand. The inverter's output swung only from 0.58
to 0.90 V at a 2 GHz clock and the divider's row failed at 4.0 GHz (schematic).

At that crossing the standard pfet_01v8, 4 um wide at minimum length, carries
0.9 uA at a gate-source voltage of half the supply, against 60 uA for the
nfet_01v8 of the same size, so the inverter biased at its own threshold has
almost no gain. The first inverter now uses nfet_01v8_lvt and pfet_01v8_lvt
(0.35 um, the least length that the kit's model accepts) with a 15 kohm feedback
resistor, and the output driver uses the same devices in the same ratio so that
both thresholds track. At 4 GHz with 0.49 V input the duty is 47.8 % at that
crossing and 50.0 to 51.4 % at tt, ss_hot, ff_cold and ff at 125 C and 1.71 V
(schematic, buffer alone with clkinv_4 and 30 fF, run by hand).

The buffer has been redesigned twice since then. The present devices and the
figures at this crossing are in the note on the CML-to-CMOS output stage at
4 GHz.
