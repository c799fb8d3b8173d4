# Model bench time

The model bench (`benches/model_rows.py`) feeds the tracking-loop, cold-start, noise and pump rows
from block runs on the schematic at each corner. Its figures come from the schematic through the
model. The aim was at most about 10 minutes of one core a corner. The bench now takes 36 minutes at
typical, against 61 minutes for the same bench before, so the aim is missed. This note says where the
time goes, what was cut, and why each figure still holds.

## Where the time went

Both runs were made on this machine at typical, the first with up to four ngspice at once
(`/work/runs/model/typical`, 20:32 to 20:51), the second with two (`/work/runs/model/lean/typical`,
21:52 to 22:07). The minutes are processor time from `sim.print_cpu` by run folder.

| group | before (min) | after (min) | what runs |
| --- | --- | --- | --- |
| arbiter | 23.3 | 10.5 | 20 mismatch samples, a bisection of short transients each |
| pump, m64 / m50 | 5.7 / 7.8 | 3.9 / 4.4 | one PFD and pump a lag, 9 lags |
| presets, m64 / m50 | 4.8 / 4.4 | 3.1 / 2.9 | band, trim and vctrl |
| transfer, m64 / m50 | 4.5 / 4.3 | 2.7 / 2.9 | free run and one run a phase error |
| noise, m64 / m50 | 2.6 / 2.5 | 2.0 / 2.1 | free run, kicks, .noise, pushing |
| delay line | 1.5 | 1.2 | one sweep of the 128 codes |
| total | 61.3 | 35.7 | |

The machine was shared with other benches in both runs, and single groups (the delay line, which did
not change) moved by 20 % between them, so a ratio under 1.3 says little.

## What was cut

**Presets.** The band, pump trim and vctrl were found with nine whole-loop free runs of 16 ns a mode
(`lock.search_band`, `lock.trim`, `lock.preset_vctrl`). They now come from `benches/presets.py`:
mlc_vco on the coil with mlc_bias, the loop filter on vctrl, the injection pair behind an idle
mlc_pulsegen, the dividers and the four drivers on their lanes, at the loop's own 3.125 ps step with
the trapezoidal rule. The bank code steps inside a run (two codes, then the estimate and both its
neighbours), and each vctrl is a run of 13 ns of its own, read from 10 to 13 ns. The rules are those
of the whole-loop search, so the figures match it.

| figure, typical | whole-loop search | presets.py |
| --- | --- | --- |
| band m64 / m50 | 12 / 13 | 12 / 13 |
| icp code m64 / m50 | 27 / 36 | 27 / 36 |
| dN m64 / m50 | 68 / 49 | 68 / 49 |
| vctrl m64 / m50 | 0.4534 / 0.6410 V | 0.4540 / 0.6409 V |
| kvco m64 / m50 | 100.2 / 95.3 MHz/V | 100.5 / 95.3 MHz/V |

At band 12 and 0.3 V (m64) the deck ran at 6.3838222 GHz over 10 to 16 ns, the same to 0.1 ppm as the
whole loop without its detectors, and 0.1 ppm apart at m50, band 13. At the preset the whole loop
with its detectors ran 4.3 ppm above the deck (m64) and 6.4 ppm below it (m50), and 16 ppm and
-6.7 ppm from 32 fref, so the lock bench's one whole-loop run corrects vctrl by -1.0 and +0.35 mV
(`python3 benches/presets.py --mode m64 --whole`, folder `/work/runs/model/presets_typical`).

Two things did not work. Without mlc_pulsegen, with ideal sources holding pulse_p low and pulse_n
high, the deck ran 440 ppm low: the pair's gate-drain capacitance sees the gate driver's impedance in
the loop. And a step of vctrl inside a run settles no faster than a start-up. After a step of 0.15 V
the frequency was still 75 ppm off 4 ns later and 12 ppm off 10 ns later, because the varactor gates
are AC-coupled through about 10 kOhm. A step of the bank code is 50 ppm off after 4 ns, which is
plenty for a choice between codes some 5000 ppm apart, so only the bank code steps.

**Arbiter.** Each of the 20 samples ran 24 transients (two sides of twelve halvings over +-64 ps, to
0.03 ps). Now the first transient, at zero source lag, gives the skew between the pins, six halvings
of +-8 ps around the pins' zero follow, and the second side halves +-1 ps around the first side's flip
three times: ten transients at 0.25 ps. The deck and seeds are unchanged, so every sample has the
same mismatch draw. Over samples 1 to 6 the offsets moved by -0.09 to +0.06 ps. Over all 20 the mean
went from -0.661 to -0.677 ps, the sigma from 0.821 to 0.843 ps and the mean plus 3 sigma from 3.125
to 3.205 ps, well inside the 6 ps budget and the sampling error of 20 samples (about 16 % in sigma).
A larger time step was tried and dropped: at most 10 ps and 20 ps it moved single samples by up to
0.07 and 0.16 ps, against 0.02 ps between 2.5 ps and 5 ps.

**Pump.** The charge is read over the fourth reference cycle instead of the fifth, and the held
currents come from an operating point instead of two more pumps in the transient. The held currents
are the same to five digits (85.895 uA at code 27). Three cycles were 0.02 fC short and moved the
offset by 0.25 ps, so four it is. The time step stays at 3 ps fixed, because a free step of at most
15 ps gave gains from 0.37 to 1.52. The nine lags (0, 1, 5, 20 and 50 ps of either sign) stay, because
the rows need lags of 1 to 50 ps of either sign and the extremes fell at -50 and +1 ps.

**Transfer.** The phase change is run at 16 phase errors instead of 24, and compared over 12 to 24
oscillator cycles after the pulse instead of 16 to 32; the fit of five harmonics still gives the
curve at 24 points. At m64 beta went from 0.18221 to 0.18215 and the lock point from 211.0 to 211.1
degrees, at m50 from 0.22986 to 0.22970 and 217.6 to 217.3 degrees. Firing the pulse at 5 ns instead
of 8 ns put beta64 1 % low, because the oscillator had not settled, so the pulse still fires at 8 ns.

**Noise.** The ISF kicks come 8 cycles apart instead of 12. The 32 kicks stay, because the fit takes
12 harmonics. gamma64 went from 0.3622 to 0.3640 and jitter64 from 0.1010 to 0.1014 ps. The
free-running jitter, which no row uses, moved more (m50 1.90 to 1.32 ps), because it rests on the
ISF's DC term.

**Pump zero beyond the lags.** With the pump code's top and bottom bits crossed
(`tests/faults/pump_bits_crossed.patch`), code 36 of m50 drives 5 units instead of 36, and the net
charge stayed negative from -50 to +50 ps of lag. The bench stopped there with no row, and a stop
catches no fault. `pump.zero_lag` now puts such a zero on the line through the two lags at the end
nearer it and the bench prints `pump_offsetNN_beyond_lags = 1` beside it, so the other rows still
come out and the offset row fails on its own figure.

**Pools.** Every pool takes its size from `sim.workers`, so under sign-off ($MLC_WORKERS=1) the bench
keeps one ngspice going.

## Figures at typical

| figure | before | after |
| --- | --- | --- |
| bw64 / bw50 | 0.8523 / 1.0679 MHz | 0.8545 / 1.0670 MHz |
| pm64 / pm50 | 62.34 / 62.71 deg | 62.35 / 62.72 deg |
| cold64 / cold50 | 154.3 / 171.3 us | 154.3 / 171.3 us |
| jitter64 / jitter50 | 0.1010 / 0.1088 ps | 0.1014 / 0.1085 ps |
| supply_jitter64 / 50 | 5.787 / 5.346 ps | 5.791 / 5.350 ps |
| pump_offset64 / 50 | -2.312 / -0.853 ps | -2.238 / -0.870 ps |
| pump_gain64 min / max | 1.0086 / 1.0384 | 1.0085 / 1.0382 |
| pump_gain50 min / max | 1.0302 / 1.0576 | 1.0301 / 1.0586 |
| timing_budget64 / 50 | 8.29 / 6.83 ps | 8.29 / 6.93 ps |

## Corners

The lean bench ran once at each corner on a copy of the tree with the committed lanes model
(`/work/runs/model/lean/CORNER`). The figures before are those of the sign-off run of fe63551 in the
README and `signoff/pending`. Processor time was 35.7, 32.8 and 29.6 minutes (typical, slow_hot,
fast_cold), the arbiter 10.5, 10.0 and 7.9 of it.

| figure, m64 / m50 | typical before | typical after | slow_hot before | slow_hot after | fast_cold before | fast_cold after |
| --- | --- | --- | --- | --- | --- | --- |
| bandwidth (MHz) | 0.85 / 1.07 | 0.85 / 1.07 | 1.10 / 1.11 | 1.10 / 1.11 | 0.95 / 0.99 | 0.94 / 0.99 |
| phase margin (deg) | 62.3 / 62.7 | 62.3 / 62.7 | 62.7 / 62.7 | 62.7 / 62.7 | 62.7 / 62.7 | 62.7 / 62.7 |
| cold start (us) | 154 / 171 | 154 / 171 | 154 / 171 | 154 / 171 | 154 / 171 | 154 / 171 |
| jitter (ps) | 0.10 / 0.11 | 0.10 / 0.11 | 0.15 / 0.13 | 0.15 / 0.13 | 0.10 / 0.10 | 0.10 / 0.10 |
| supply jitter (ps) | 5.8 / 5.3 | 5.8 / 5.4 | 6.0 / 5.4 | 6.0 / 5.4 | 6.7 / 6.1 | 6.7 / 6.1 |
| pump offset (ps) | -2.3 / -0.9 | -2.2 / -0.9 | -8.0 / +4.1 | -8.2 / +4.0 | +4.0 / +0.9 | +4.1 / +1.0 |
| timing budget (ps) | 8.3 / 6.8 | 8.3 / 6.9 | 16.0 / 12.1 | 16.1 / 12.0 | 8.2 / 5.1 | 8.3 / 5.2 |
| arbiter mean + 3 sigma (ps) | 3.1 | 3.2 | 4.3 | 4.3 | 2.1 | 2.1 |
| largest delay step (ps) | 2.9 | 2.9 | 3.7 | 3.7 | 2.1 | 2.1 |

## The planted pump fault

With `tests/faults/pump_bits_crossed.patch` applied to a copy (`/work/runs/model/fault/typical`), code
27 drives 58 units in m64 and code 36 drives 5 in m50. At typical bw64 went from 0.85 to 1.66 MHz and
bw50 from 1.07 to 0.19 MHz, pm50 from 62.7 to 34.3 degrees, pump_gain50_min from 1.03 to 0.71, and
the pump offsets from -2.2 to +8.3 ps and from -0.9 to +107 ps (beyond the lags). pm64 stayed at 60.1
degrees. bandwidth64 is the row the fault is aimed at.

## What would reach 10 minutes

The arbiter and the pump are now two thirds of the time, and both are held by a fixed time step that
their resolution needs (5 ps and 3 ps). The arbiter would need about three transients a sample, the
pump a third of its copies or cycles. Neither was found without moving a figure.

## Split into model and timing benches

The bench has been split by what its rows need. `benches/model_rows.py` (bench `model`) keeps the
tracking-loop, cold-start and noise rows, and `benches/timing_rows.py` takes the pump offset, gain and
mismatch rows, the arbiter under mismatch, the largest delay step and the timing budget. Each bench
finds its own presets. Both take `--dir` for the run folder, and both print `sim.print_cpu` by group.
The timing bench is run as `python3 benches/timing_rows.py`. The planted pump fault still goes with
`model`, so the sign-off pays `model` twice and `timing` once.

The figures below are from the schematic at typical, two ngspice at a time, on a copy of the tree in
`/work/runs/h_model/tree`. The copy also held the cheaper transfer and delay sweep of
`benches/injection.py` and the presets then in progress, so beta and the transfer time moved for
reasons outside this note. The runs before are those of `/work/runs/model/lean/typical`, made with the
same pump, arbiter and noise code. The minutes before are those of the last sign-off run.

| group | before (min) | after (min) | bench after |
| --- | --- | --- | --- |
| arbiter, 20 samples | 9.4 | 4.52 | timing |
| delay line | 1.1 | 0.04 (model), 0.70 (timing) | both |
| presets, m64 / m50 | 2.5 / 2.3 | 2.11 / 2.03 (model), 2.42 / 2.36 (timing) | both |
| pump, m64 / m50 | 3.4 / 3.8 | 0.44 / 0.54 (model), 2.91 / 3.40 (timing) | both |
| transfer, m64 / m50 | 2.4 / 2.0 | 1.20 / 1.21 | model |
| noise, m64 / m50 | 2.0 / 2.0 | 0.93 / 0.88 | model |
| total | 30.6 | 9.38 (model), 16.31 (timing) | |

The runs are `/work/runs/h_model/after/model_typical` and `/work/runs/h_model/after2/timing_typical`
(one ngspice at a time, beside the model bench at slow_hot). At slow_hot the model bench took 9.94
minutes (`/work/runs/h_model/after2/model_slow_hot`). The model bench meets its 10 minutes. The timing bench misses its 12 minutes by 4, because its presets
and its nine-lag pump alone take 11.1 minutes. With the fault the sign-off now pays about 35 minutes a
corner for the two benches, against 61 before.

### Model bench

**Pump.** The bandwidth needs only the mean gain at -5 and +5 ps, and that mean is
(Q(+5) - Q(-5)) / (10 ps I), in which Q(0) drops out. `pump.small_signal` runs a deck of those two
lags for three cycles beside the held currents. The settling of a cycle is common to every lag, so it
drops out of the difference. In the runs before, the third cycle gave Q(+5) - Q(-5) within 0.07 % of
the fourth (m64). The second cycle was 0.27 % short (m64) and 0.08 % long (m50), so three cycles it
is. The gain ratio went from 1.03541 to 1.03578 (m64) and from 1.05633 to 1.05679 (m50). A deck with
two pumps instead of five moves the same charges by about 0.1 %, because the other sources' edges
change the time points, so this is within the run's own error.

**Delay.** The transfer needs only the delay of code 64, not the sweep of 128 codes. A deck of the
sweep's circuit held at code 64 gives it from the third edge at the sweep's period, 550.65 ps against
550.69 ps from the sweep (`inj_delay_ps`).

**Noise.** Three cuts were made in `benches/noise.py`, and the model bench passes `double=False`.

| cut | m64 | m50 |
| --- | --- | --- |
| no kick run at twice the charge (linearity only) | no figure moves | no figure moves |
| receiver gain by one AC point a level, noise at the threshold only | no figure moves | no figure moves |
| ISF kicks 6 cycles apart instead of 8 | gamma -0.05 %, jitter +0.03 % | gamma +1.4 %, jitter +0.36 % |
| 64 steps a cycle instead of 100 | gamma +0.17 %, jitter +0.07 % | gamma +2.0 %, jitter +0.59 % |
| both | gamma +0.11 %, jitter +0.12 % | gamma +2.0 % |

The single cuts were run at the presets of the run before (`/work/runs/h_model/exp/noise_*`). The
receiver's gain at the foot of the noise sweep is the ratio of its output to its input noise there,
so the same level is chosen. At 64 steps the free-running frequency reads 450 ppm (m64) and 570 ppm
(m50) low, the same in every run of a mode, so pushing moved by 0.07 % and 0.22 % only. The kick
spacing alone moved gamma by 0.5 % when it went from 12 to 8 cycles, and by 1.4 % at m50 from 8 to 6,
so the ISF carries an error of that order from the method, and the jitter rows moved by less. The
free-running jitter, which no row uses, moved more (m50 1.32 to 2.08 ps), because it rests on the
ISF's DC term.

| figure, typical | before | after |
| --- | --- | --- |
| bw64 / bw50 | 0.8545 / 1.0670 MHz | 0.8548 / 1.0674 MHz |
| pm64 / pm50 | 62.35 / 62.72 deg | 62.35 / 62.72 deg |
| cold64 / cold50 | 154.3 / 171.3 us | 154.3 / 171.3 us |
| beta64 / beta50 | 0.18215 / 0.22970 | 0.18272 / 0.22976 |
| jitter64 / jitter50 | 0.10139 / 0.10848 ps | 0.10148 / 0.10909 ps |
| supply_jitter64 / 50 | 5.791 / 5.350 ps | 5.779 / 5.360 ps |

Beta moved with the transfer runs of `benches/injection.py`, and the supply jitter with it. At the
old beta the supply jitter moved by +0.07 % (m64) and +0.22 % (m50), with pushing.

At slow_hot (`/work/runs/h_model/after2/model_slow_hot`, against `/work/runs/model/lean/slow_hot`) the
model bench gave these figures. Beta64 went from 0.1164 to 0.1180 with the transfer runs, and the
supply jitter64 with it. The bench was not run at fast_cold.

| figure, slow_hot | before | after |
| --- | --- | --- |
| bw64 / bw50 | 1.1007 / 1.1067 MHz | 1.1019 / 1.1070 MHz |
| pm64 / pm50 | 62.68 / 62.67 deg | 62.67 / 62.67 deg |
| cold64 / cold50 | 154.3 / 171.3 us | 154.3 / 171.3 us |
| jitter64 / jitter50 | 0.1499 / 0.1282 ps | 0.1491 / 0.1280 ps |
| supply_jitter64 / 50 | 6.037 / 5.409 ps | 5.977 / 5.404 ps |

### Timing bench

**Arbiter.** Each sample still runs ten transients with the same deck and seed, so every sample keeps
its mismatch draw. The reference now runs at 1.2 ns instead of 2 ns, the first edge comes at 0.2 ns
instead of 0.5 ns, and the time step is at most 10 ps instead of 5 ps. Early is still read 0.8 ns
after the decisive edge. A transient is 3.0 ns instead of 4.4 ns. On samples 1 to 6 at typical
(`/work/runs/h_model/exp/arb`), the period alone moved the offsets by -0.01 to +0.11 ps and took 0.38
minutes a sample against 0.52, and the 10 ps step moved them by -0.11 to +0.07 ps more and took a
third less time. A sample's offset is the mean of two sides, each read to a 0.25 ps step, so one side
moving by one step moves it by 0.125 ps.

Two reads were tried and dropped. Read 0.4 ns after the edge, early was still on its way at typical
(0.52 to 0.64 V against a threshold of 0.6 V). Read 0.6 ns after it, the whole timing bench ran at
typical (`/work/runs/h_model/after/timing_typical`), but at slow_hot sample 1 was misread and the
bench stopped, because its second side's flip lay 0.75 ps from the first
(`/work/runs/h_model/after/timing_slow_hot`).

Over all 20 samples the offsets moved by 0.082 ps rms and at most by 0.20 ps (sample 14) at typical
(`/work/runs/h_model/after2/timing_typical`), and by 0.100 ps rms and at most 0.19 ps at slow_hot
(`/work/runs/h_model/after2/arbiter_slow_hot`, the arbiter alone).

| figure | typical before | typical after | slow_hot before | slow_hot after |
| --- | --- | --- | --- | --- |
| bbpd_mean_ps | -0.6767 | -0.6634 | -1.0526 | -1.0787 |
| bbpd_sigma_ps | 0.8428 | 0.8156 | 1.0876 | 1.0942 |
| bbpd_3sigma_ps | 3.205 | 3.110 | 4.315 | 4.361 |

The sigma moved by -3.2 % and +0.6 %, against a sampling error of about 16 % for 20 samples.
`arbiter.nominal`, which the lock bench calls, runs on the same shorter transient.

**Pump.** The nine lags stay, because the gain rows need 1 to 50 ps of either sign and the zero needs
the lags around it. Trials that stepped the lag cycle by cycle in one pump were dropped. The pump
remembers earlier lags over many cycles, and the charges came out up to 0.065 fC (one of each lag) and
0.045 fC (two of each) off the separate pumps, which is up to 0.5 ps of lag. Instead the lags of 20 and
50 ps (`pump.FAR_PS`) run in a deck one cycle shorter, and their charges are moved by the last cycle's
settling at zero lag. In the runs before, that settling was the same at every lag within 0.002 fC at
20 ps and 0.005 fC at 50 ps, which is 0.1 % of the gain there. In the run the gains at 20 and 50 ps
moved by -0.16 % and -0.11 % (m64), and the largest gain, at 1 ps, by +0.1 %, because its deck now
holds other lags. A change of deck moves the charges by about 0.0001 fC, which is 0.1 % at 1 ps. The lags of 0, 1 and 5 ps keep four
cycles, so the zero is read as before when it lies within 5 ps.

| figure, typical | before | after |
| --- | --- | --- |
| pump_offset64 / 50 | -2.238 / -0.870 ps | -2.236 / -0.870 ps |
| pump_gain64 min / max | 1.0085 / 1.0382 | 1.0084 / 1.0392 |
| pump_gain50 min / max | 1.0301 / 1.0586 | 1.0300 / 1.0583 |
| pump_mismatch64 / 50 | 0.1425 / 0.3190 % | 0.1425 / 0.3190 % |
| dly_step_max_ps | 2.851 | 2.845 |
| timing_budget64 / 50 | 8.294 / 6.926 ps | 8.192 / 6.826 ps |

The largest delay step moved with the sweep of `benches/injection.py`, and the timing budget with it
and the arbiter's 3 sigma.

### The planted pump fault

With `tests/faults/pump_bits_crossed.patch` on a copy (`/work/runs/h_model/fault_tree`, run
`/work/runs/h_model/fault/model_typical`), `model` gave bw64 = 1.656 MHz and bw50 = 0.186 MHz, pm50 =
34.3 degrees and no error, in 10.3 minutes. The pump's gain ratio was 1.075 at 58 units (m64) and 0.747
at 5 units (m50).

### What would reach 12 minutes for the timing bench

The timing bench's presets and pump take 11.1 of its 16.3 minutes. The pump's settling takes three of
its four cycles, and the memory that settles is the same one that spoiled the cycle-by-cycle trial.
The arbiter could lose about a fifth more with a load deck that keeps only the input gates of the
pulse generator, but that changes the mismatch draw of the lock detector and the arbiter, and was not
run.

## In sign-off (commit a08a694)

In `.ci/run` of commit a08a694 on a clean clone, 8 cores with four benches of two ngspice each, the
`model` bench took 12.6 / 11.4 / 12.5 processor minutes (typical / slow_hot / fast_cold) and `timing`
19.1 / 19.4 / 18.6, against 9.4 and 16.3 in the hand runs on a quieter machine. The transfers took 2.3
to 2.5 a mode there, as before, because the pulse-train transfer that the hand run of `model` saw was
dropped (it failed at slow_hot, `doc/notes/lock-bench-time.md`). The planted pump fault reran `model`
at the three corners for 15.1, 14.5 and 14.0 minutes and moved bandwidth64 to 1.66 to 1.95 MHz at every
corner, so the fault check passed.
