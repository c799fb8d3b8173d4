# mlc_lockdet

The lock detector tells the logic whether fdiv rises close to ref_buf in every reference cycle. Each input has a delayed copy (ref_late, div_late) made by an inverter pair. Two SR latches of kit NAND2 gates then race fdiv against ref_late and ref_buf against div_late. late_bar goes low when fdiv comes before ref_late, and early_ok_bar goes low when ref_buf comes before div_late, so a NOR of the two (inside) is high only when fdiv falls inside the window. A kit delay gate and two inverters clock a reset flip-flop (sg13g2_dfrbpq_1) about 450 ps after ref_buf, and the flip-flop holds in_window for the rest of the cycle. The latches clear when both of their inputs are low again, so every cycle is judged afresh.

| port | use |
|---|---|
| ref_buf, fdiv | inputs, rising edges compared |
| en | 0 clears in_window and holds it at 0 (the flip-flop's reset) |
| in_window | 1 when the last fdiv edge fell inside the window, read through the logic's synchroniser |
| vdd, vss | supply (vdd_pump in the loop) |

The window must stay inside half an oscillator period (78 ps in the 6.4 GHz mode, 100 ps in the 5.0 GHz mode), so that an fdiv that has slipped by one oscillator cycle always reads as outside. In lock the bang-bang detector holds fdiv within a few ps of ref_buf, so a narrow window at the fast corner costs nothing.

## Bench

benches/blocks/lockdet.sp drives ref_buf from the real mlc_refbuf through 50 ohm and fdiv from an sg13g2_inv_2 and inv_8 pair, with 20 fF and 30 fF of other load on the two nets, over two 200 MHz cycles. en is low for the first 0.5 ns, so the flip-flop starts at 0 and the first cycle, with fdiv centred, must set it. The second cycle is the one judged. On each side the fdiv edge of that cycle is bisected from zero lag outwards (12 runs a side, the first two confirm that the near end is in and the far end, 200 ps away, is out). An edge is the fdiv lag behind ref_buf at the pins, halfway between the last run inside and the last run outside.

The same deck checks that in_window holds through a whole cycle, that en low keeps it at 0 through two centred cycles and clears it when en falls, and reads the cell's own supply current over a cycle at zero lag. Each input is fed through a zero-volt source, and the charge drawn on its rising edge divided by vdd is given as the input capacitance.

```
python3 benches/sim.py benches/blocks/lockdet.sp --corner typical --dir build/runs/lockdet_helper/lockdet_typical
```

## Results

Schematic, kit junction areas and estimated wire loads. The window is given as the fdiv lag in ps (negative when fdiv leads) at which in_window changes.

| corner | window low / high (ps) | in_window, en low (mV) | en fall to in_window clear (ps) | supply at 200 MHz (uA) | input capacitance ref_buf / fdiv (fF) | run |
|---|---|---|---|---|---|---|
| typical | -41.0 / +46.5 | 0.8 | 211 | 30.7 | 7.77 / 7.79 | build/runs/lockdet_helper/lockdet_typical |
| slow_hot | -57.7 / +65.6 | 0.7 | 298 | 28.5 | 7.43 / 7.43 | build/runs/lockdet_helper/lockdet_slow_hot |
| fast_cold | -29.0 / +32.9 | 1.0 | 155 | 33.4 | 8.18 / 8.17 | build/runs/lockdet_helper/lockdet_fast_cold |

At every corner in_window was set by the first centred cycle and held to the end of the second. The window sits 2 to 4 ps towards positive lag, probably because ref_late also drives the capture delay gate and so comes a little later than div_late. Figures at the crossing corners are in doc/crossings.rst.

## Bench stopped with RHS "shift" invalid

ngspice creates a vector named in `let` in the plot that is current at the time, and every `tran` makes a new plot current. The loop variables of the first deck were made after the first run, so the second run hid them and the deck stopped. Every vector the loop uses is now made in the const plot before the first run. The first deck also judged a single cycle from whatever state the operating point gave the flip-flop, which the two-cycle start with en low now avoids.

## First cut: window from -160 to +70 ps

The first cut made each delayed copy from a 0.6u/0.4u inverter into an rppd (10 um) and a 2.5 um cap_cmim, then an inv_1, and clocked the flip-flop two inverters after ref_late. The bench at typical gave a window of -159.6 / +69.9 ps (build/runs/lockdet_helper/variants/first_typical).

The copies took 184 ps (ref_buf) and 167 ps (fdiv) instead of about 60 ps, because the small inverter charges the 9 fF cap_cmim much more slowly than the rppd alone would, and the slow ramp then drives the inv_1. A sweep of the copy alone gave 137 / 187 / 265 ps at fast_cold / typical / slow_hot (build/runs/lockdet_helper/sweep), so the RC did not keep the window steady over the corners either. The low edge is this delay, and fdiv one 6.4 GHz cycle early (156 ps) still read as inside at typical. The high edge was set by the flip-flop instead of the latch. At 89 ps lag inside rose 65 ps before the capture edge and was missed.

We made each copy an inverter pair and moved the capture later. The input inverter's width trades the window at slow_hot against the load on ref_buf. All four rows use the capture delay of the cell as it is now, except the first cut (runs in build/runs/lockdet_helper/variants/ and lockdet_*):

| delayed copy | window at typical (ps) | window at slow_hot (ps) | input capacitance at typical (fF) |
|---|---|---|---|
| 0.6u/0.4u, rppd and cap_cmim, inv_1 (first cut) | -159.6 / +69.9 | not run | 5.76 |
| 0.6u/0.4u, inv_1 | -53.5 / +59.4 | -76.6 / +84.5 | 5.76 |
| 1.2u/0.8u, inv_1 (used) | -41.0 / +46.5 | -57.7 / +65.6 | 7.77 |
| 2.0u/1.4u, inv_2 | -31.5 / +34.3 | -44.3 / +48.4 | 10.61 |

The smallest copy keeps the first cut's load but its high edge passes 78 ps at slow_hot. The 1.2u/0.8u copy keeps 12 ps of margin there for 2.0 fF more on each input. The ports are unchanged.

## Capture delay and the loop's operating point at slow_cold

The capture was first delayed by the first cut's rppd and cap_cmim stage, driven from ref_late. The window was right, but the whole-loop free-run deck at slow_cold then had no operating point again ("Transient op failed"), although the .ic on mlc_tspc16's flip-flop outputs was in place (build/runs/lockdet_helper/crossings_first/slow_cold/freerun). With that stage taken out, or with the first-cut cell, the same deck found its operating point, and so it did with an sg13g2_dlygate4sd3_1 in the stage's place (op runs of the first 0.2 ns in build/runs/lockdet_helper/optest_nocapchain, optest_final and freerun_first). We did not find why the RC stage tips the solver. It shows how little margin the loop deck's operating point at slow_cold has (see slow-cold-op.md). The delay gate alone takes 337 ps from ref_late at typical, 484 ps at slow_hot and 247 ps at fast_cold, and ref_late comes 49 / 69 / 36 ps after ref_buf (build/runs/lockdet_helper/dly). That leaves the latches well over 200 ps to resolve at every corner and ends long before the inputs fall.

## Open

- The whole-loop deck (benches/loop.py) and the arbiter bench (benches/arbiter.py) load ref_buf and fdiv with this cell, which now takes 7.8 fF per input instead of 5.8 fF. Their results predate the change.
- The window was not run under kit mismatch.
