# mlc_tspc16 delay

The divider is four TSPC toggle stages and a two-inverter buffer into fdiv. The first cut used four rising-edge stages, each clocked by the output of the one before. It divided by 16 at every corner and from every start state we tried, but the delay from a rising edge of ck_cmos to the rising edge of fdiv was 539 ps at typical and 742 ps at slow_hot (3.2 GHz clock, 25 fF on fdiv). Doubling the devices of the fast stages and the buffer bought only 46 ps.

The cause is the rising output of a TSPC toggle. The precharged node has to discharge before the output PMOS pulls up, which takes two gate delays (about 100 ps), while the falling output takes one (40 to 55 ps). With four rising-edge stages the edge that raises fdiv is made of four rising outputs in a row.

Stages 2 and 4 are now the complementary (falling-edge) toggle, with the PMOS and NMOS roles swapped. The edge that raises fdiv then passes as q1 falling, q2 rising, q3 falling and q4 rising, so every stage hands on its fast edge. The slow edges still occur, on the other half of the cycles, and have half a period of their stage to finish.

| corner | delay ck_cmos to fdiv | supply current at 3.2 GHz |
|---|---|---|
| typical | 376 ps | 115 uA |
| slow_hot | 516 ps | 104 uA |
| fast_cold | 276 ps | 124 uA |

These are with 41 fF on fdiv (PFD, arbiter, counter and wire). At slow_hot the divider still counts correctly with a 4.5 GHz clock and fails at 5 GHz.

The delay is part of the divider path that the injection alignment measures, so its value at start-up is calibrated out. What remains is its drift with supply and temperature after alignment, and the delay moves from 276 to 516 ps across the corners.
