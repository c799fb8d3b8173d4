# Pump bench time

`benches/pump.py` drives one mlc_pfd and mlc_cp (about 190 PSP devices) for every lag of fdiv behind
ref_buf and integrates the current into the source that holds vctrl. At the last sign-off three
benches called it at the trim point of each mode at every corner:

| call | lags (ps) | decks | cycles |
| --- | --- | --- | --- |
| `measure`, nine lags (timing rows) | -5, -1, 0, 1, 5 | one | 4 |
| | -50, -20, 20, 50 | one | 3, moved by the last-cycle settling at 0 ps |
| `measure`, three lags (lock bench) | -5, 0, 5 | one | 4 |
| `small_signal` (model rows) | -5, 5 | one | 3 |

Every call also runs a held-pump operating point for the code current. The transient steps at 3 ps
at most, so a deck costs roughly its pumps times its steps. We aimed for 40 % less processor time in
each call with the same figures at the trim points of the last sign-off. The aim is missed. The calls
now take 8 to 13 % fewer solver iterations and give the same figures. All figures here come from the
schematic, with the sign-off's netlist and corner header. The runs are in `/work/runs/s20/pump`.

## Where the time goes

The lock deck at typical (m64, code 27, 0.454 V, three pumps) was run with `.option acct` (run
`acct`). Of its 64 s, 2 s went to reading and expanding the netlist, 3.9 s to the operating point
(954 iterations) and 58 s to the transient (6238 steps, 15322 iterations, 53 s of them in device
evaluation). Only the number of steps and pumps moves the cost much. The held deck spends 1.7 s on
its netlist and about 1.5 s on its operating point (717 iterations).

## What the same figures allow

The comparison asked for the offset within 0.05 ps, every gain ratio within 0.2 %, the code current
and mismatch to four digits and the same flag for a zero beyond the lags. At about 86 uA, 0.2 % of the
gain at 1 ps is 0.17 aF of charge per cycle. This is finer than the bench's own step error:

- The same deck at 1 ps steps moved the charges by 0.2 to 1.1 aF, the gain at +1 ps by 0.16 % and the
  offset by 0.007 ps (run `fine1p`, typical, m64).
- The lags -5, 0 and 5 ps differ by 0.16 to 1.2 aF between the three-lag lock deck and the five-lag
  timing deck of the last sign-off, because each deck has its own steps at the source edges.

So a change keeps the gains at 1 ps only if it leaves every deck's steps in the pulses exactly as they
were. Any change of the steps moves those gains by about the whole tolerance.

## Attempts

Each was run at typical, m64, against the unchanged bench on the same netlist. Processor times were
taken while the machine was fully loaded by other benches, and a run of the unchanged bench took 98
to 138 s for the same deck, so steps and iterations are the measure below.

**Larger maximum step, default tolerances.** With 10 ps the five-lag deck took 2428 steps in place of
7166, but the gain at +1 ps fell by 8.2 % and the offset moved by 0.03 ps (run `t10`). With 30 ps the
offset moved by 5.6 ps (run `t30`). ngspice's charge tolerance of 10 fC is far above any charge in
these cells, so the truncation error hardly limits a step, and the step is whatever the maximum
allows. Dropped.

**Steps set by truncation error.** With `chgtol=1e-18` and a 20 ps maximum the steps follow the
pulses. With trtol 7 the deck took 1979 steps, but the gain at -5 ps moved by 4.4 % (run `c18`). With
trtol 1 it took 3137 steps, and the nine lags took 2.2 processor minutes against 3.1 to 3.9 for the
unchanged bench, but the gains still moved by 0.45 % at -1 ps and 0.6 % at -5 ps (run `c18t1`).
Dropped, for the reason above.

**Truncation-error steps in the far deck only.** The lags of 20 and 50 ps allow 3.5 and 8.7 aF. With
trtol 1 the far deck needed 9761 iterations in place of 12580. The gains moved by at most 0.093 %
(typical, m64) and 0.051 % (typical, m50), but by 0.265 % at +20 ps at slow_hot, m64 (runs `farA`).
Dropped. The whole call would have gained about 8 %.

**Fewer cycles.** This was judged from the sign-off's logs and not run. Run one cycle shorter and
moved by the settling at 0 ps, the lags near zero would be off by the difference of their last-cycle
settling from that at 0 ps. At fast_cold, m64, that is -1.9, +0.5, -1.5 and -1.8 aF at -5, -1, +1 and
+5 ps, which is 0.4 to 1.7 % of those gains. The far lags at two cycles would carry the difference of
their third-cycle settling, which grows with the lag, from -11 aF at -50 ps to +13 aF at +50 ps at
typical and from -32 to +18 aF at slow_hot (m64), so 0.3 % or more at 50 ps.

**Fewer lags per deck.** With a fixed 3 ps step a deck's steps hardly depend on how many lags it holds
(the source edges of five lags add about 4 % to the 6867 steps of 20.6 ns), so splitting decks saves
no processor time, and it moves charges by up to 1.2 aF as shown above. Not done.

**Saving only the hold currents.** `.save i(vhold0) ...` gave the same charges and no measurable
change of time (1.78 against 1.63 minutes, runs `savenear` and `oldnear`). Dropped.

**Shorter lead-in.** The detector is held reset (en low) at the operating point, and nothing moves
until en rises, so the time before the first reference edge only costs steps. en now rises at 0.1 ns
and the first edge is at 0.6 ns in place of 3 ns. ngspice restarts its step pattern at every source
edge, so the steps within the pulses are the same as before and the charges agree to the six printed
digits (runs `lead06`, `lead`, `fnew`). Only the charge of the cycle before the last moved, by
0.001 to 0.09 aF at typical and slow_hot and by 1.1 and 1.65 aF at fast_cold (m50, m64), while the
last cycle's charge did not move at all. That window starts on a falling source edge, and we think
rounding puts its start on either side of the step at that edge. It moves the far lags through the
settling at 0 ps, by at most 0.1 % of their gain (+-20 ps, fast_cold, m64). Every deck takes 800
steps fewer, 7166 to 6367 for the five lags, 5373 to 4574 for the far lags, 7037 to 6238 for the lock
bench's three and 5331 to 4532 for the small-signal pair (m64). Kept.

**Gmin stepping at once.** Plain Newton never finds the pumps' operating point, and ngspice gives up
on it after 100 iterations before it steps gmin. `.option noopiter` skips that attempt, so an
operating point takes 853 iterations in place of 954 (616 in place of 717 for the held pumps), and the
held currents agree to eleven digits. Kept.

## Fault: en at m50

The old deck let en rise half a period before the first edge, at 3 ns less 3.2 ns at m50. The PWL
times were then not increasing and ngspice warned ("non-increasing PWL time points"). en was low at
the operating point, and the m50 figures are unchanged with the new en, so the detector was released
well before the first edge all the same. en now has fixed times in both modes, and
`tests/test_pump.py` checks that they increase and end before the first edge.

## Result

The old and new benches were run side by side at typical, one ngspice each (runs `fold` and `fnew`).
Iterations are the sum over the transient decks from `.option acct`, which the comparison script
(`try.py`) adds to every deck. The processor minutes come from the bench's ledger.

| call, mode | iterations before | after | change | processor min before | after |
| --- | --- | --- | --- | --- | --- |
| nine lags, m64 | 32655 | 29258 | -10.4 % | 3.94 | 3.47 |
| nine lags, m50 | 37902 | 34521 | -8.9 % | 4.32 | 4.33 |
| -5, 0, 5 ps, m64 | 17874 | 16175 | -9.5 % | 1.22 | 1.46 |
| -5, 0, 5 ps, m50 | 21191 | 19499 | -8.0 % | 1.47 | 1.16 |
| small signal, m64 | 13510 | 11811 | -12.6 % | 0.56 | 0.55 |
| small signal, m50 | 15797 | 14104 | -10.7 % | 0.66 | 0.56 |

The processor minutes moved by up to 20 % between runs of the same deck on the loaded machine, so
only the iterations show the saving.

The figures of the last sign-off (before) and of the new bench (after) at the sign-off's trim points
(runs `fnew`, all six points, against the sign-off's logs). The offset and gains are the nine-lag
call's, the lock offset is that of -5, 0 and 5 ps alone.

| corner, mode | offset (ps) | gain min | gain max | icp (uA) | mismatch (%) | lock offset (ps) | small-signal gain |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical, m64 | -2.2364 / -2.2364 | 1.00835 / 1.00837 | 1.03916 / 1.03916 | 85.8979 / 85.8979 | 0.1425 / 0.1425 | -2.2359 / -2.2359 | 1.03578 / 1.03578 |
| typical, m50 | -0.8704 / -0.8704 | 1.03001 / 1.02999 | 1.05826 / 1.05826 | 113.7734 / 113.7734 | 0.319 / 0.319 | -0.8708 / -0.8708 | 1.05679 / 1.05679 |
| slow_hot, m64 | -8.1721 / -8.1721 | 1.03903 / 1.03903 | 1.05634 / 1.05634 | 88.1994 / 88.1994 | 0.6632 / 0.6632 | -8.1614 / -8.1614 | 1.05624 / 1.05624 |
| slow_hot, m50 | 3.9988 / 3.9988 | 1.04281 / 1.04281 | 1.06829 / 1.06829 | 119.9227 / 119.9227 | 2.177 / 2.177 | 4.0003 / 4.0003 | 1.06727 / 1.06727 |
| fast_cold, m64 | 4.0897 / 4.0897 | 0.95883 / 0.95921 | 1.01207 / 1.01207 | 85.9917 / 85.9917 | 0.02933 / 0.02933 | 4.0882 / 4.0882 | 0.99636 / 0.99636 |
| fast_cold, m50 | 0.9596 / 0.9596 | 0.99393 / 0.99413 | 1.03192 / 1.03192 | 113.2532 / 113.2532 | 0.06242 / 0.06242 | 0.9499 / 0.9499 | 1.02917 / 1.02917 |

Every figure meets the comparison at all six points. The largest move is 0.098 % of the gain at
-20 ps (fast_cold, m64), and the lags from -5 to 5 ps and the small-signal gain did not move at all.

Meeting the aim needs fewer steps in the pulses or fewer devices. ngspice takes one maximum step for
the whole run, so a deck cannot keep 3 ps in the pulses and take long steps between them. Steps set
by truncation error moved the gains at 1 ps by about 0.5 %, three times the 3 ps deck's own error
against 1 ps steps, and the cheapest of them moved them by 4 %.
