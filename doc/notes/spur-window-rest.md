# Spur windows at rest

A lag offset dt between the loop's lag and its own pump zero adds a reference sideband of about
beta f_osc dt at the tank (the plan's sideband law). Added in phase to a window's own spur S, it
moves S by less than 1 dB while dt < (10^(1/20) - 1) 10^(S/20) / (beta f_osc), about 1.0 ps at m64
typical and 0.9 to 1.6 ps elsewhere. Every lock bench window that gives a spur now prints
dt from its net pump current, dt = I_net / (g Icp fref), the bound from its own spur and beta
(`spur_window_bound_ps`), the margin between them (`spur_window_rest_margin_ps`) and, after the
90 degree step of a whole-transistor run, the share of dt that the step's charge on C1 still holds
by the step model (`spur_window_step_residue_ps`). The bench fails when dt lies beyond the bound.
That gate came with attempt 4 below, the first with which every window in sign-off lay within it.

## Check of the law

Two split runs at m64 slow_hot from the same presets (beta 0.116) differ only in where the
transistor run starts, and their spur windows carry different lag offsets: +3.00 ps with a spur of
-45.35 dBc, and +1.61 ps with -44.56 dBc (hand runs of `benches/lock.py` while this work was in
progress, schematic, with the injection bench still on ideal sources). The law puts the sideband of the 1.39 ps between them at 1.03e-3 of the carrier, which
may move a spur of 5.4e-3 by -1.8 to +1.5 dB. The two spurs lie 0.79 dB apart, inside that range,
and the spur rose as the offset fell, so the sideband does not add in phase here. The sign-off run
of commit 5e97b6b at the same corner (-6.08 ps, -40.04 dBc, presets at the old pump bench's zero)
and the third run below (+1.40 ps, -44.44 dBc) lie 3.9e-3 apart in amplitude, against 5.6e-3 that
the law allows for 7.5 ps. The law holds as a bound in both pairs.

## Attempts at the split runs' windows

The split run's spur window is the transistor run's first 20 cycles, which start at the pump's enable
edge and at the phase where the settling run ended. All three runs below are m64 slow_hot, code 27,
with the presets at the pump's zero from `pump.loop_zero` (+2.82 ps in the first, from a run without
the aim, and +2.72 ps in the others, against the loop's own +1.94 ps).

| attempt | start | beta | lag (ps) | I_net (nA) | dt (ps) | bound (ps) | spur (dBc) | phase band (degrees) |
|---|---|---|---|---|---|---|---|---|
| 1 | settling run's phase | 0.116 | +4.51 | +46.7 | +3.00 | 0.88 | -45.35 | 3.5 |
| 2 | presets' lock point | 0.116 | +3.16 | +25.1 | +1.61 | 0.97 | -44.56 | 9.0 |
| 3 | presets' lock point | 0.100 | +2.99 | +21.8 | +1.40 | 1.14 | -44.44 | 9.2 |

1. Presets at the loop's pump zero. The window's lag sat 1.7 ps after the pump's zero, so the start
   itself was off rest.
2. The transistor run started at the presets' own lock point. The lag fell to 0.44 ps from the pump's
   zero, but the phase moved by 9 degrees over the window, beyond the 5 degrees the split run allows,
   so the presets' lock point lies about 9 degrees from where the transistor loop holds. The split
   run starts at the settling run's phase again.
3. The injection bench on mlc_bias, as the loop has it (`doc/notes/pump-loop-zero.md`). beta fell
   from 0.116 to 0.100, the balance moved by 4 ppm and the lag came within 0.27 ps of the pump's zero.
   dt is still 1.40 ps against a bound of 1.14 ps.

What is left is the gap between the pump deck's zero and the loop's own (+0.78 ps here), the pump's
start (about -1 fC in its first pulse against a settled one, from the first pair of `pump.loop_zero`'s
deck) and the phase that the window starts from. Starting the spur window 20 cycles later would take
the last two away at about 36 core-minutes more in sign-off, beyond its 290.

## The whole-transistor runs

The whole-transistor runs of `make -j 6 locks` read their windows 65 cycles after the step, and still
only m50 fast_cold lies within its bound. The others sit 1.1 to 3.2 ps after the zero that the
presets aim at, and the step model puts 0.3 to 1.4 ps of that down to the step's charge on C1
(table in `doc/lock-runs.rst`). The rest matches the presets' lock point found in attempt 2, about
9 degrees (3.9 ps at m64) from where the transistor loop holds. The lock point comes from the
injection bench's transfer curve and the loop's delays, and that is where the next attempt should
look. A gate on the bound would fail five of the six runs today, so it waits for that repair.

## Sign-off run of commit 55be7f3

With the injection bench on mlc_bias, the sign-off run's split run at m64 fast_cold started from the
settling run's phase (-14.6 degrees) and moved by 5.19 degrees over its first 20 cycles, against the 5
the split run allows, so that bench stopped. Its spur window was within its bound (dt -0.68 ps against
1.40 ps). The other split runs started within 0.7 to 3.1 degrees. The injection bench went back to
ideal 20 uA sources, as in the sign-off run of commit 5e97b6b, where the same corner started within
3.7 degrees.

The sign-off run of commit 6d4a656, with the injection bench back on ideal sources, stopped at m50
slow_hot instead, where the split run started 5.04 degrees out of lock. m64 fast_cold then started
within 3.66 degrees and m64 slow_hot within 3.45. The split run's start, at the settling run's final
phase, lies too close to the 5 degree band at one corner or another either way, so the presets' lock
point and the settling run's end phase must be mended before this work can go into sign-off.


## Attempt 4: the hold point, and charge read where the tank stands alike

Two faults lay under the split runs' windows.

1. **The start.** The presets' hold point missed the transistor loop's by up to 4 ps, mostly because
   the pulse centre moves with the tank's phase by up to 3 ps either way (`doc/notes/lock-point.md`),
   and the settling run's end phase, where the split runs started, drifts with the deck's own pump
   current. The lock bench now finds the hold point with the pulse centre moved and the transfer
   curve read there, and the split run starts the transistor loop at it.
2. **The window's last point.** The window's net pump current is read from vctrl and the filter's
   inner node a quarter reference period before cycles 0 and 20. The split run's 90 degree step moves
   every edge from cycle 20 on, and the point before cycle 20 moved with it, by a quarter of an
   oscillator period, while the tank had not yet moved. vctrl carries about 3.5 mV of the tank's
   ripple through the varactors, so the two points stood on different phases of it, and
   (C2 + loads) times that difference put up to 67 nA into a 20-cycle window (m50 slow_hot, 4.0 of the
   4.18 ps printed). The window in lock now reads its charge on the unstepped points
   (`samples_before_step` in `benches/loop.py`). The sign-off runs of commits 55be7f3 and 6d4a656 were
   not read again that way.

Hand split runs of `benches/lock.py` on this code (schematic, two ngspice runs a bench):

| mode, corner | start after the lock point (degrees) | phase band (degrees) | lag less the pump's zero (ps) | dt (ps) | bound (ps) |
|---|---|---|---|---|---|
| m64 slow_hot | -14.71 | 0.87 | -0.30 | -0.11 | 1.09 |
| m64 fast_cold | -12.37 | 3.95 | +0.33 | -0.49 | 1.27 |
| m50 typical | -9.39 | 0.65 | -1.62 | -1.18 | 1.68 |
| m50 slow_hot | -28.31 | 0.92 | -0.70 | +0.19 | 2.40 |
| m50 fast_cold | -1.64 | 1.24 | -0.87 | -1.21 | 1.56 |

The m64 slow_hot, m64 fast_cold and m50 slow_hot runs were made before the window's points were
mended, and their dt is read again from their run folders with the new points (their printed dt was
+0.12, -2.51 and +4.18 ps). Every window lies within its bound, m50 typical and fast_cold with 0.35
to 0.5 ps to spare. At m64 fast_cold the phase still rose by 5.4 degrees over the window with the
injection's time constant, so the hold point there lies that far (2.3 ps) from the transistor
loop's, and the window's mean hides it: the first five cycles carry -3.4 ps and the last ten +1.2.

## Sign-off run of commit 2c64f60: the split run at m64 typical

Commit 2c64f60 put m64 typical onto the split run in sign-off as well, to shorten CI
(`doc/notes/ci-landing-time.md`). Its `.ci/run` on a clean clone stopped that bench at the gate. The
transistor run started 2.64 degrees from the lock point, and its phase band was 3.28 degrees. The
spur window gave -48.2 nA, a dt of -2.64 ps against a bound of 1.06 ps, with a spur of -39.90 dBc.
The other five split runs gave the same figures as the hand runs above, within their bounds.

The lock bench now prints the split run's window in parts (`spur_window_cFIRST_LAST_inet_na`, with
the same charge points as the window). A hand split run of `benches/lock.py --mode m64 --run split`
at typical, on the schematic, gave the same window as the sign-off run (-48.2 nA, -2.64 ps) and
these parts:

| cycles | I_net (nA) | dt (ps) |
|---|---|---|
| 0 to 1 | +1.3 | +0.07 |
| 1 to 5 | -311.1 | -17.03 |
| 5 to 10 | -27.0 | -1.48 |
| 10 to 20 | +41.4 | +2.27 |

Cycles 1 to 5 carry -6.2 fC. Most of that is the pump's first pulse after its start, about 5.5 fC in
one cycle by a NumPy reading of the run's `loop.txt` (not kept), or some 60 ps of the pump's 91 uA
small-signal current. After that the injection pulls the phase from -3.3 to +0.5 degrees. From
cycle 10 on, the loop drifts the other way, at 2.27 ps from rest, which is beyond the bound. The
transistor loop leaves the presets' hold point here, as it does at m64 fast_cold, and a later or
shorter window would not bring it to rest.

The whole-transistor run at m64 typical reads its window 65 cycles after the step, and there it lay
within its bound by 0.002 ps (make locks on b0339fe). So sign-off runs the whole run at m64 typical
again. The row `settled_spur` carries the split run's figures.

The other split runs print the same parts in `.ci/run` of commit 45b4f8c (schematic). Their last
ten cycles alone give:

| mode, corner | cycles 10 to 20 (nA) | dt (ps) | bound of the 20-cycle window (ps) |
|---|---|---|---|
| m64 slow_hot | -15.8 | -1.01 | 1.09 |
| m64 fast_cold | +25.6 | +1.18 | 1.27 |
| m50 typical | -48.1 | -2.50 | 1.68 |
| m50 slow_hot | -21.0 | -1.25 | 2.40 |
| m50 fast_cold | -9.8 | -0.43 | 1.56 |

At m50 typical the last ten cycles lie beyond the bound, and cycles 1 to 5 (+67.9 nA)
cancel them in the 20-cycle window. So the split windows that pass do not show a loop at rest at
every corner either, and the row `settled_spur` says so.
