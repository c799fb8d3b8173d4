# Tank bench time

The tank bench (`benches/tank.py`) runs mlc_vco on the coil with its loop loads in one transient per
bank code and mode. Each run starts with a kick, holds vctrl at 0.2 V for the first level and then steps
it through 0.25, 0.5 and 0.75 of vdd to 1.0 V, timing six whole cycles at each level. Six more runs
at codes 0, 15 and 31 step vctrl by ±0.1 V around the three taps for Kvco, and an AC run per mode gives
the start-up gain. The bench needs 15.2 processor minutes at typical. The target was 5, and it is
missed: every scheme that fits in 5 minutes moves the overlap rows by more than the old bench's own
error, and the one scheme we built to a full run failed at slow_hot. The timing is therefore unchanged.
The bench now takes its pool size from `sim.workers(4)`, so it runs one ngspice at a time under sign-off.

## Where the time goes

From `MLC_CORNER=typical python3 benches/tank.py` with SIGNOFF_DIR=/work/runs/tank/before_typical
(schematic, two ngspice at a time):

| runs | count | processor minutes |
|---|---|---|
| sweeps, m64 (11.9 ns each) | 32 | 6.73 |
| sweeps, m50 (13.8 ns each) | 32 | 5.91 |
| Kvco, m64 and m50 | 6 | 1.82 |
| start-up AC | 2 | 0.70 |
| whole bench | 72 | 15.16 |

A transient costs about 1.0 s a simulated nanosecond at m64 (3 ps steps) and 0.8 s at m50 (4 ps), and
each deck costs 0.9 s more to load. The bench times 146 levels a mode. Even with no settling at all, two
cycles a level and one cycle of margin already take about 2.7 minutes, and the AC runs take 0.7 more.
So a 5-minute bench leaves well under 1 ns of settling a level, while the tank's slow nodes need 2 to 8 ns.

## Settling seen in the waveform

These runs had the bench's loads and steps. Each period was taken from interpolated zero crossings of
tank_p - tank_n (typical unless noted, runs in /work/runs/tank/exp):

- After start-up at m64 the frequency creeps up by 370 to 480 ppm between 2.6 ns and 14 ns, with a time
  constant near 2 ns. The gate of the m64 tail leg (xvco.tail_gate, fed through xmx_on) drifts 9 mV over
  the same time, and m50, where that leg is off, drifts under 35 ppm at 0.2 V.
- After a vctrl step about 13 % of the frequency change is still missing 0.4 ns later, 5 % after 1.7 ns and
  3 % after 3 ns (m64, 0.2 to 0.9 V). A 0.1 V step therefore leaves about 200 ppm after the 0.6 ns settle.
- After a code change in the same transient the error falls below 40 ppm in about 1 ns when only bit 0
  flips, 2 ns for bit 1, 3 ns for bit 2 and more than 4 ns for bits 3 and 4. A bit that turns on waits for
  its switch node to discharge through its rppd before it adds any capacitance, and a bit that turns off
  leaves a junction tail.

## What the old figures carry

Because every code starts afresh, the old bench's errors are nearly the same from one code to the next,
so the bank steps come out right. The range of each code does not. Fresh runs of 16 ns at one code and
one vctrl give the settled frequency at the pairs that set the overlap rows:

| pair | old bench overlap | settled overlap | old low, high against settled |
|---|---|---|---|
| m64, codes 29 and 30 | 142.9 % | 138.2 % | -372 / -147 ppm (code 29) |
| m50, codes 15 and 16 | 140.3 % | 140.9 % | -31 / -78 ppm (code 15) |
| m64, codes 4 and 5, slow_hot | 130.7 % | 127.1 % | |
| m50, codes 4 and 5, slow_hot | 125.0 % | 125.4 % | |

The m64 low end is read 2.6 ns after start-up, inside the tail-leg drift, so at m64 the old bench reads
the overlap about 5 points high. The attempt below, which came within 50 ppm of the settled values at
codes 29 and 30, read the m64 low end of codes 0 to 12 between 750 and 1270 ppm above the old bench. The
tuning rows moved by less than 0.05 point.

## Attempt: one transient a vctrl level

The attempt held vctrl at 0.2 V in one run and at 1.0 V in another and stepped all 32 codes through each.
The wait after a code change was set by the highest bit that flips (1.0, 2.0, 2.8, 5.0 and 7.5 ns), with
a 10.5 ns warm-up at m64 and 3 ns at m50 and two timed cycles a code. Kvco was read from 0.1 V staircases
appended to the two runs and from one run at code 15. The script is kept in
/work/runs/tank/exp/tank_rowpass.py.

| figure | old bench | attempt, typical | old bench, slow_hot | attempt, slow_hot |
|---|---|---|---|---|
| tune64 below / above | 9.91 / 8.76 % | 9.87 / 8.77 % | 13.4 / 6.1 % | 13.44 / 6.13 % |
| tune50 below / above | 9.35 / 8.46 % | 9.33 / 8.47 % | 12.2 / 6.1 % | 12.17 / 6.10 % |
| overlap64 / overlap50 | 142.9 / 140.3 % | 137.2 / 139.5 % | 112 / 118 % | 103.7 / 107.0 % |
| reach64 / reach50, steps | 2.41 / 2.39 | 2.36 / 2.37 | | 2.06 / 2.09 |
| kvco64 / kvco50 spread | 20.1 / 20.5 % | 27.1 / 30.9 % | | 33.1 / 22.4 % |
| processor minutes | 15.16 | 7.91 | | 7.62 |

It failed for three reasons:

- At typical the m64 low and high ends came within 50 ppm of the settled values, but the overlap64 row
  moved 5.7 points from the old figure.
- At slow_hot the bank switches settle far more slowly. Code 4 at 0.2 V came out 1089 ppm (m64) and 840
  ppm (m50) above its settled value, which put both overlap rows at codes 4 and 5. Fresh 16 ns runs give
  127 % (m64) and 125 % (m50) there, against 104 % and 107 % from the attempt.
- With the m50 step of 4 ps and 50 ps edges on the bank bits, both m50 code runs stopped with
  "Timestep too small" at a bit edge. With 100 ps edges they went through at typical and slow_hot.

The Kvco figures from the staircases differed from the old ones by up to 7 %, and their spread grew,
because the varactor tail builds up over the first steps of a staircase.

## Left as it is

Both of the bench's costs come from the cell. The first is the m64 tail leg's slow gate, and the second
is the bank switch nodes, which are biased through long rppd. A shorter bench would need a faster tail-leg
bias in mlc_vco, or switch-node resistors that settle within about 1 ns. Until one of them changes, the
bench keeps one fresh run a code.

## Figures of the bench as it stands

The decks are those of the last sign-off run, so the figures repeat it. Runs of
`python3 benches/tank.py` on the schematic, in /work/runs/tank/before_typical (two ngspice at a time),
final_slow_hot and final_fast_cold (one at a time). models/lanes.sp changed while the last two ran, so
their start-up and Kvco runs had the earlier lane load (md5 0b5e82fb) and all their sweeps, which give
the tuning and overlap rows, had the later one (md5 008c7622). The typical run had the earlier one.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| tune64 below / above | 9.91 / 8.76 % | 13.44 / 6.12 % | 6.57 / 11.13 % |
| tune50 below / above | 9.35 / 8.46 % | 12.18 / 6.10 % | 6.48 / 10.72 % |
| overlap64 / overlap50 | 142.9 / 140.3 % | 112.0 / 118.2 % | 169.0 / 160.0 % |
| startup64 gain | 2.06 | 1.51 | 2.55 |
| processor minutes | 15.16 | 14.35 | 15.80 |


## Fewer timed cycles

Each vctrl level of a sweep is now timed over 4 cycles instead of 6, and each Kvco level over 6
instead of 10. Both counts are even, so the divider's alternate-period load still averages out, and
the crossing times resolve the frequency to about a ppm over 4 cycles. The settling before each level
is unchanged. At typical (hand run in /work/runs/lock/tank4, three ngspice at a time, beside other
work) the bench took 12.8 processor minutes against 15.2, and its figures moved by at most 0.01 point
of tuning and 1.1 points of overlap.

| figure, typical | 6 and 10 cycles | 4 and 6 cycles |
|---|---|---|
| tune64 below / above | 9.906 / 8.756 % | 9.908 / 8.746 % |
| tune50 below / above | 9.347 / 8.458 % | 9.348 / 8.453 % |
| overlap64 / overlap50 | 142.9 / 140.3 % | 141.9 / 139.3 % |
| reach, steps, m64 / m50 | 2.41 / 2.39 | 2.40 / 2.38 |
| Kvco spread m64 / m50 | 20.1 / 20.5 % | 19.9 / 19.5 % |
| startup64 gain | 2.06 | 2.06 |

The bench stays well above the 5 processor minutes a corner that the sign-off budget gives it. The
settling after start-up and after each step sets its length, as described above.

## Fresh runs at the codes that set the rows

The bench no longer sweeps every code. Each frequency now comes from its own fresh transient at one
code and one fixed vctrl, and the four timed cycles start 3.2 ns after the kick (`READ`). No vctrl or
code step happens inside a run, so the slow settling after steps described above does not enter. What
is left is the drift after start-up, and at READ it is nearly the same at adjacent codes. The readings
are grouped into one deck a code, with `reset` before every `tran`.

| reading | codes | read at |
|---|---|---|
| tuning ends, low at 0.2 V and high at 1.0 V | lowest and highest screened code (31 and 0) | 10 ns |
| Kvco, +-0.1 V around the three taps | 0, 15 and 31 | 3.2 ns |
| both ends of every pair measured for overlap | see below | 3.2 ns |

The start-up deck now also finds the small-signal resonance of every code at 0.2 and 1.0 V. Its overlaps
rank the pairs but do not give the large-signal figure. At typical the least pairs read 3 (m50) and
17 (m64) points under their screened overlap, and the least large-signal pair at m64 (codes 29 and 30) is only ninth in the screen. The
offset changes slowly along the band, though, because it comes from the varactor and switch capacitance
under the swing. So the bench first measures the least screened pair and the two end pairs, interpolates
the offset in code between measured pairs, and then measures every pair whose screened overlap plus the
offset comes within 5 points (`MARGIN`) of the least measured overlap, four a round. It stops when no
pair is left. At typical that took 7 pairs at m64 and 5 at m50, and it found the same least pairs as the
settled runs. `benches/tank.py --curves` measures every code at the five sweep levels and every pair,
prints the reach of every code and the secant Kvco, and is what doc/plots/tuning.py needs. It is not part
of sign-off.

### Processor time

`MLC_CORNER=typical SIGNOFF_DIR=/work/runs/h_tank/before_typical python3 benches/tank.py` (before, two
ngspice at a time) against after_typical, after_slow_hot and after_fast_cold (one ngspice a bench, two
benches at a time). All runs are on the schematic, with models/lanes.sp md5 008c7622.

| group | before, typical | after, typical | after, slow_hot |
|---|---|---|---|
| sweeps (all codes, 5 levels) | 12.05 | | |
| tuning ends | | 0.51 | 0.56 |
| pairs | | 1.70 | 2.41 |
| Kvco | 1.85 | 2.05 | 1.93 |
| start-up and screen | 0.58 | 1.04 | 0.64 |
| whole bench | 14.48 | 5.30 | 5.54 |

The machine was shared with other work during these runs, so the minutes are some 10 to 20 % above those
of a quiet machine (the bench before was 12.3 minutes at typical in the last sign-off run).

### Figures against settled runs

The settled values come from fresh 12 ns runs at one code and one vctrl, read over four cycles from
10.6 ns (/work/runs/h_tank/truth_typical). At m64 they still rise by some tens of ppm after that.

| figure, typical | before | after | settled |
|---|---|---|---|
| tune64 below / above | 9.908 / 8.746 % | 9.876 / 8.768 % | 9.877 / 8.767 % |
| tune50 below / above | 9.348 / 8.453 % | 9.341 / 8.469 % | 9.341 / 8.471 % |
| overlap64, codes 29 and 30 | 141.9 % | 137.3 % | 138.4 % |
| overlap50, codes 15 and 16 | 139.3 % | 139.4 % | 140.8 % |
| reach, steps, m64 / m50 | 2.40 / 2.38 | 2.35 / 2.39 | 2.36 / 2.40 at the same pairs |
| Kvco spread m64 / m50 | 19.9 / 19.5 % | 20.2 / 22.9 % | 21.4 / 22.5 % |
| startup64 gain | 2.06 | 2.06 | |

The old bench read each code's low end 2.6 ns after the start and its high end 9 ns after it, so the
m64 overlap came out 3.5 points high. Reading both ends at the same time puts it 1.1 points low. The
old Kvco readings followed a vctrl step by 0.6 ns and were up to 8 % low at the first m50 tap (95.2
against 103.9 MHz/V at code 0). The fresh readings are within 2 % of the settled slopes at every tap,
and mostly 0.3 to 1.5 % low.

| Kvco, typical (MHz/V), taps 0.3 / 0.6 / 0.9 V | before | after | settled |
|---|---|---|---|
| m64 code 0 | 140.3 / 157.0 / 128.7 | 136.2 / 155.0 / 126.9 | 137.9 / 156.7 / 126.7 |
| m64 code 15 | 108.6 / 117.1 / 111.5 | 105.9 / 119.0 / 108.7 | 106.8 / 118.9 / 110.3 |
| m64 code 31 | 80.9 / 85.4 / 97.9 | 79.9 / 86.6 / 95.8 | 80.2 / 87.7 / 97.7 |
| m50 code 0 | 95.2 / 109.7 / 95.5 | 102.6 / 111.1 / 94.3 | 103.9 / 111.7 / 94.9 |
| m50 code 15 | 72.9 / 87.6 / 72.4 | 77.9 / 88.5 / 71.0 | 78.7 / 88.9 / 71.6 |
| m50 code 31 | 61.6 / 73.2 / 60.7 | 65.1 / 75.3 / 60.0 | 65.6 / 75.5 / 60.4 |

At slow_hot (after_slow_hot against /work/runs/h_tank/truth_slow_hot) the search measured 7 pairs at
m64 and 6 at m50 and found codes 29 and 30 (m64) and 15 and 16 (m50) least, at 113.0 and 117.5 % against
settled 113.6 and 118.6 %. The last sign-off run read 112.0 and 118.2 % there, at pairs it did not
print. The tuning rows came to 13.44 / 6.13 % (m64) and 12.18 / 6.11 % (m50), and startup64 to 1.51,
as before.

At fast_cold (after_fast_cold, 5.75 minutes) the least pairs were 15 and 16 in both modes, at 158.9 %
(m64) and 160.4 % (m50), against 169.0 and 160.0 % in the last sign-off run. The tuning rows came to
6.53 / 11.14 % and 6.48 / 10.73 %. No settled runs were made at fast_cold, so the 10-point move of
overlap64 there is not yet checked.

### What was tried on the way

- A bank model, 1/f² linear in the five bits, fitted to the old figures of all 32 codes, missed by up
  to 600 ppm (m64) and 800 ppm (m50). With the ten pairwise bit products it came to 20 and 290 ppm, but
  it then needs 16 codes, so we dropped it.
- The small-signal overlap alone picks the wrong pair at m64 (see above). It is kept for ranking only.
- Several `tran` runs in one deck without `reset` gave 6.54 GHz at m64 code 0 and 0.4 V instead of
  6.87 GHz. The second operating point starts from the end of the first run and settles in another state.
  `reset` before every run gives the same figure as a deck of its own, to 1 ppm.
- A read time of 2.6 ns cost 4.83 minutes (/work/runs/h_tank/after1_typical) but put overlap50 at
  139.26 %, a shade further from the settled 140.78 % than the old bench. At 3.2 ns it is 139.44 %.
- Reading earlier than about 2.5 ns is not possible. The amplitude still rings after the kick, and the
  frequency over two cycles wobbles by 150 to 300 ppm up to then.

### Where it can be wrong

A pair whose large-signal offset from the screen departs from the trend of its measured neighbours by
more than 5 points would be missed. `--curves` measures all pairs and is the check. The ends read at
3.2 ns sit 40 to 700 ppm under their settled values, nearly the same at adjacent codes, so the overlap
reads about a point low. The secant Kvco over all codes is printed only with `--curves`.

### Fast_cold check of the m64 overlap

The new bench read overlap64 158.9 % at fast_cold (pair 15 and 16, schematic), against 169.0 % in the last
sign-off run of the old bench. Fresh runs of 12 ns at one code and one vctrl, read at 11 ns (the same
script as the settled table, folder /work/runs/h_tank/truth_fast_cold), give 160.8 % for codes 15 and
16 and 166.2 % for codes 29 and 30. The new bench is therefore 1.9 points under the settled figure of
its least pair, as at typical, and the old bench read about 8 points high at this corner.
