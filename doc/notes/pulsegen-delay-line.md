# Pulse generator delay line

The injection delay is set by one RC node inside mlc_pulsegen. A PMOS driver charges the node through an rppd (w 0.5u, l 2.1u) when the reference rises, and an NMOS resets it directly, without the resistor, when the reference falls. All seven bits of inj_dly switch binary-weighted banks of 2 fF cap_cmim units (m = 1 to 64) onto this node through NMOS switches whose widths follow the bank (0.15u a unit). A skewed inverter reads the node and starts the pulse former. The steps below led to this form.

## Corner spread of a step

The first idea was an inverter chain with switched cap_cmim on its nodes. A sweep of an inverter (Wn 1u, Wp 2u) driving 0 to 40 fF gave 1.63 ps/fF at typical, 2.39 ps/fF at slow_hot and 1.16 ps/fF at fast_cold, a spread of 2.06, and cap_cmim adds its own ±10 % in the same direction, for 2.5 in all. The limits ask for more than 200 ps of span at fast_cold and less than 3.7 ps a step at slow_hot, which allows a spread of at most 3.7 × 127 / 200 = 2.35. We therefore put an rppd in series with each driver, so that most of the RC comes from a resistor that moves by only ±10 %. The mean step is now 2.92 ps at slow_hot and 1.71 ps at fast_cold, a spread of 1.71.

## Too many gates

The first cut had four capacitive nodes, each followed by a plain inverter so that every bank saw a rising edge. It needed 13 gates from ref_buf to pulse_p, the delay at code 0 was 744 ps from ref_in, and each gate took 40 to 60 ps in this kit. The line now has one RC node behind the enable NAND, and the path from ref_in to the pulse centre at code 0 is 395 ps at typical, of which the refbuf takes 87 ps.

## Jumps at the carries

A version with two RC nodes, one falling and one rising, with every bit split between them, showed steps from 1.5 to 4.0 ps at typical. The two nodes were read by gates with different thresholds, so a unit was worth 1.8 ps on one node and 3.3 ps on the other, and the bits no longer added up at a carry. With the whole bank on one node, the delay is a smooth function of the total capacitance and no carry shows a jump.

## Incomplete reset

With the reset going through the rppd, steps at slow_hot fell from 3.5 ps at low codes to 0.9 ps near code 127, because the node had not returned to the rail before the next edge with the whole bank on. The reset device now sits directly on the node, and the steps near code 127 at slow_hot are 2.5 ps.

## Switch junctions

Bit 0 and bit 1 first had switches of the same width, so the off-state junction took a larger share of the small bank. Steps alternated between 2.55 ps and 2.82 ps at typical. The switch widths now scale with the bank.

## Remaining bow

The read-out stage sees a slower ramp at high codes, and its delay grows less than linearly with the ramp time, so the steps shrink across the codes. A plain inverter (Wp 6u, Wn 3u) gave steps of 4.3 ps at code 0 and 2.9 ps at code 127 at slow_hot. A Schmitt read-out was tried and made it no better while adding 50 ps. The skewed inverter (Wp 1.5u, Wn 8u) trips low on the ramp, which takes 45 ps off the fixed delay and trims the bow a little, and the rppd was lengthened from 1.6u to 2.1u to put the mean step back where the limits want it.

| corner | span (ps) | mean step (ps) | largest step (ps) | smallest step (ps) |
|---|---|---|---|---|
| typical | 288.9 | 2.28 | 2.85 | 2.00 |
| slow_hot | 371.2 | 2.92 | 3.66 | 2.59 |
| fast_cold | 217.3 | 1.71 | 2.10 | 1.49 |

The largest step at slow_hot is the first one, from code 0 to code 1, just under the 3.7 ps limit. The figures come from benches/injection.py, which sweeps all 128 codes at 4 ns a code.
