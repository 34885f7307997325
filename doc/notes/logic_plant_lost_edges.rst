Plant lost fb edges at a cycle boundary
=======================================

The first plant placed its next fb half cycle with ``floor(2 * phase + 1e-12)``.
When an fb edge fell within a hair of the end of a reference cycle, the phase was
left a rounding error short of the half cycle, the guard pushed the floor past it,
and that edge was never produced. In band 7 of the bench's own table (4.30 GHz at
vmid) the plant gave 1073 rising fb edges in 1000 reference cycles where the table
gives 1075. The plant's known-answer test in ``tests/test_logic_plant.py`` found it.
The logic bench had still passed, because half a count per 256 cycles does not move
any of its cases across a decision.

The guard was removed. An edge snaps the phase to its exact half cycle, so the floor
needs no guard, and a phase left just short of a boundary gives a very short step
that produces the edge in the next cycle. Bands 0 and 7 now give the table's count
within one edge.
