Unknown analog inputs after reset
=================================

The first reset test held fb, pwin and order at X for the whole run. The outputs
stayed known, but the read of PWIN returned X, because the pwin counter in the
reference domain adds pwin every cycle once reset is released, and an X that is
added once stays in the count for good. In silicon pwin is a defined level and the
counter would hold some number, which the logic only ever uses as a difference.

The reset test now holds the three analog inputs at X while rst_n is low and drives
them to 0 from its release. The outputs are checked during reset, for 64 reference
cycles after it, and during a read of every register. None is unknown.
