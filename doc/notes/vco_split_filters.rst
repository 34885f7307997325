Split supply run with the bias filters
======================================

The vco_split bench reads the oscillator's supply current, in means over 16
cycles, with its supply 50 mV above or below the bias cell's. In the whole CI
run on a2cb6f7 it read 0.1045 mA peak to peak at ff_cold against the 0.1 mA
of the row supply_split, after 0.5 uA before the bias filters.

Cause
-----

The deck held preset low from the start, so the tail gate's 500 kohm and 2 pF
and the varactor biases' 1 Mohm and 1 pF were in while the tanks started. The
current then fell steadily, by about 70 uA over the 500 ns of the run (8.547 to
8.477 mA with the supply split low, 9.129 to 8.988 mA split high), as the
filters followed the new operating point with their 1 us corners. The run
never flattened, so the figure was the settling over 150 to 500 ns and not a
swing (``signoff sim`` of the vco_split bench at ff_cold on a2cb6f7,
schematic).

Fix
---

The sequencer holds preset high through the start and band search, so the
filter resistors are shorted while the oscillator settles. The split decks
now do the same, with preset released 40 ns after the start. On the same
corner the current was flat within 1 uA by 125 ns, the figure is 0.65 uA, and
the bench took 4.6 CPU minutes against 17.5 (``signoff sim`` of the vco_split
bench at ff_cold, schematic, a2cb6f7 with this change).
