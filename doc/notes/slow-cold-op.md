# Whole loop at ss, 1.14 V, -40 C: no operating point

At slow_cold (ss devices, 1.14 V, -40 C, wcs passives) the whole-loop deck of `benches/loop.py` stopped before its first time point with "Transient op failed, timestep too small" and NaN on every node. The node it names (ref_in) is only where the solver gave up.

## Cause

mlc_tspc16 has no DC path on its dynamic nodes while its clock is held. With ck_cmos static, the sample, evaluate and output nodes of a TSPC stage are held by nothing but off-state leakage, and with the clock held high the stage's three inverting nodes close a loop. At ss and -40 C that leakage is so small that the operating point is nearly singular, and gmin stepping, source stepping and the transient op all fail. We narrowed it down with op runs of the loop deck at slow_cold, one block group removed at a time (run folder build/runs/tank-work/, `opx.py`):

| deck | operating point |
|---|---|
| whole loop, with or without the .ic lines on vctrl and the tank | fails |
| bias, oscillator, qdiv, converter, filter | found |
| the same plus mlc_tspc16 | fails |
| the same with mlc_tspc16 on a static clock at 0 V | fails |
| mlc_tspc16 alone, clock held at vdd | fails at slow_cold, found at typical, slow_hot and fast_cold |
| mlc_tspc16 alone, clock held at 0 V | found |

With gmin raised to 1e-10 the lone divider does solve, through the transient op only, and leaves evaluate1 at 0.37 V, q2 at 0.16 V and q3 at 0.27 V, which are levels that only leakage sets. The same floating nodes leave fdiv undefined in the product whenever the oscillator is stopped.

## Mend

The loop deck now sets the four flip-flop outputs of mlc_tspc16 (xdiv16.q1 to q4) to 0 V with .ic, as a reset would (`DIVIDER_START` in benches/loop.py). That gives the solver a defined state for the divider, and the deck finds its operating point at slow_cold.

We first ramped the divider supply (vdd_div) from 0 V over 1 ns, which also finds the operating point, and dropped it. The divider's clock bias (vb, on 150 fF of decoupling) then charges from the 20 uA mirror and takes about 25 ns to come up, so fdiv toggled only once in a 14 ns free run at typical, slow_hot and slow_cold. Ramping every supply from 0 V was worse, because the bias did not come up within 14 ns at slow_cold and the filter carried vctrl to 1.6 V.

With the .ic, the slow_cold free run of benches/freerun.py (m64, band 15, vctrl 0.6 V, pump frozen, 14 ns) started. The oscillator ran at 6.13 GHz with 0.55 V peak differential swing, and fdiv made 5 transitions (build/runs/lockdet_helper/freerun_oldpfd, the cells as they were before the reset delay went into mlc_pfd).

## Still open

The operating point at slow_cold has little margin. Two unrelated cell changes have each taken it away again, with the .ic in place:

| change in the loop's cells | slow_cold operating point | run |
|---|---|---|
| mlc_lockdet capture delayed by an rppd and cap_cmim stage (not kept), mlc_pfd before its reset delay | fails | build/runs/lockdet_helper/crossings_first/slow_cold/freerun |
| mlc_lockdet as now, mlc_pfd before its reset delay | found | build/runs/lockdet_helper/optest_final |
| mlc_lockdet as now, mlc_pfd with the reset delay (l=0.3u inverters) | fails | build/runs/crossings/slow_cold/freerun |
| first-cut mlc_lockdet, mlc_pfd with the reset delay | fails | build/runs/lockdet_helper/optest_pfd2_first |

So the crossing run at slow_cold has no free-run figures (see doc/crossings.rst). The block bench of mlc_tspc16 (benches/blocks/tspc16.sp) has no .ic and fails the same way at slow_cold.

A lasting fix belongs in mlc_tspc16 itself, a reset or weak keepers on the dynamic nodes, so that no deck depends on where the solver starts. It was not designed.
