# Lock bench time before the lock transient

Before its lock transient the lock bench (`benches/lock.py`) finds the logic's presets and runs the
blocks that the alignment, the settling run and the step model need. The presets are five kinds of
run: the band search on the loaded oscillator (`first` and `bandNN`), four runs at one vctrl each for
the trim and the root (`bandNN_V`), a whole-loop free run at the preset that fires one reference edge
at 15 ns (`whole`), and a whole-loop free run at exactly the lock presets (`final`). The blocks are the
arbiter without mismatch, the delay-line sweep, the pump at the trim and the injection transfer. In
the sign-off run of 15b47ba these took 10.7 (m50) and 11.3 (m64) processor minutes at typical, and the
aim was at most 5. They now take 9.1 and 8.7 minutes, so the aim is missed. This note says what was cut,
what was tried and dropped, and how far each figure moved.

## Where the time went

Processor minutes by group at typical, from `sim.print_cpu`. The figures before are the sign-off run
of 15b47ba (`/work/runs/ci/main/build/signoff/mainlane_clock/spec/loopNN/typical`). The figures after
come from split runs of the bench on a copy of HEAD with the new `lock.py` and `injection.py`
(`/work/runs/h_lock/final_m50`, `/work/runs/h_lock/final_m64`). The machine was shared with other
benches in every run, and the same run at the same length moved by up to 20 % between runs (the
final free run of m50 took 1.09 minutes in sign-off and 1.20 minutes in a run 0.5 ns shorter), so
only changes well above that say something.

| group | m50 before | m50 after | m64 before | m64 after |
| --- | --- | --- | --- | --- |
| band search (first, bandNN) | 1.08 | 0.95 | 1.35 | 1.14 |
| four vctrl runs | 1.45 | 1.37 | 1.63 | 1.16 |
| whole-loop run at the preset | 1.26 | 1.00 | 1.22 | 1.02 |
| free run at the lock presets | 1.09 | 1.15 | 0.98 | 1.02 |
| arbiter | 0.40 | 0.36 | 0.53 | 0.38 |
| delay-line sweep | 1.12 | 0.91 | 1.30 | 0.88 |
| pump | 2.27 | 1.34 | 1.89 | 0.92 |
| transfer | 2.07 | 2.04 | 2.41 | 2.15 |
| before the lock transient | 10.74 | 9.11 | 11.31 | 8.67 |
| cpu_settling_min | 2.83 | 2.69 | 2.62 | 2.56 |
| cpu_lock_min | 11.88 | 12.50 | 25.85 | 10.10 |
| bench_cpu_min | 25.45 | 24.30 | 39.78 | 21.33 |

The pump saves about 0.9 minutes and the sweep about 0.3 in both modes. The other groups did not
change and show the spread of the machine. The final free run is shorter by 0.5 ns in m50 and 2.2 ns
in m64 at this corner, which the spread hides. cpu_lock_min of m64 before is the whole-transistor run.

## What was cut

**Pump.** The pump at the trim ran five lags (-12, -5, 0, 5 and 12 ps) in two decks. The step model
takes the gain at +-5 ps and the balance takes the zero, which lies within +-5 ps everywhere but at
m64 slow_hot (-8.2 ps). The pump now runs -5, 0 and 5 ps in one deck. A zero beyond them brings a
second run at -12 or +12 ps and 0, and the zero is found on the four charges, so only that corner
pays for the far lag. At m64 slow_hot with the sign-off presets (band 7, code 27, 0.5262 V) the zero
came out at -8.1671 ps against -8.1683 ps, the gains from 1.0533 to 1.0559 against 1.0531 to 1.0561,
and the two pump runs took 1.92 minutes against 2.07 (`/work/runs/h_lock/exp/blocks_slow_hot_m64`).
The offset and the gains at +-5 ps are those of the same lags as before.
pump_gain_ratio_min and max now span +-5 ps only.

**Delay line.** The sweep steps the 128 codes a reference period apart. At 3 ns instead of 4 ns the
codes moved by 0.006 ps at most, at typical and at slow_hot. At 2 ns the line's reset did not finish at
slow_hot and the codes moved by up to 0.8 ps, so 3 ns it is (`injection.SWEEP_PERIOD`).

**Final free run.** The free run at the lock presets ran a whole fdiv period past 10 ns and 2 ns more,
to be sure of the first settled fdiv edge and the first pulse. Up to its first reference edge it
follows the whole-loop run at the preset within a few ps. vctrl differs by 1 to 10 mV, at most
200 ppm of frequency or 3 ps over 15 ns, and the code does not act on the loop before that edge, so that run's fdiv edges now tell where the first
settled edge comes, and the run ends 2 ns past it. An edge within 50 ps of 10 ns is taken as
falling on the late side. This saves half an fdiv period on average.

## What was tried and dropped

**Transfer.** Each of the 16 phase errors has a run of its own from start-up, and the start-up takes
8 of its 13 ns. We put all 16 pulses in one run after the free run, the first at 8 ns as before. ref_in fell after the 24 cycles compared, and the next reference edge came 8
crossings and 6 cycles of recovery later, about 43 cycles after the pulse before. The errors fired in
bit-reversed order, so every error was followed by the one half a period away and the phase the run
gathered stayed within about one pulse's change. The first pulse was compared with the free run,
crossing for crossing, and every later one over the same 12 to 24 cycles with the straight line
through the 8 crossings before its own edge. Runs in `/work/runs/h_lock/exp/transfer` and
`/work/runs/h_lock/exp/blocks_slow_hot_m64`, the model bench's presets at typical (band 13 and
0.6409 V in m50, band 12 and 0.4540 V in m64, code 64) and the sign-off presets at slow_hot:

| run | beta | lock point (deg) | fit rms (deg) | minutes |
| --- | --- | --- | --- | --- |
| m50 typical, a run a pulse | 0.229703 | 217.7 | 0.0056 | 2.12 |
| m50 typical, one run | 0.229765 | 217.6 | 0.0051 | 1.24 |
| m64 typical, a run a pulse | 0.182150 | 211.1 | 0.0070 | 2.42 |
| m64 typical, one run | 0.182724 | 211.4 | 0.0125 | 1.18 |
| m64 slow_hot, a run a pulse | 0.116372 | 241.7 | 0.0087 | 2.59 |
| m64 slow_hot, one run | 0.117953 | 244.1 | 0.0428 | 1.29 |

At typical the moves lie about within the transfer's own numerical error: the same m50 run a pulse gave beta
0.230249, 0.230357, 0.229703 and 0.228543 at 32, 48, 64 and 128 steps a cycle, and lock points from
217.6 to 218.0 degrees. At slow_hot they do not. The drift that a pulse leaves is larger there and not
straight over 40 cycles, single points moved by up to 0.46 degrees, and neither 10 cycles of recovery
nor a quadratic line mended it (lock points from 241.1 to 244.7 degrees). The transfer therefore still
runs a pulse a run. Three earlier versions did worse at typical. With ref_in falling 1.5 ns after each
edge, the pulse generator's reset landed inside the cycles compared and moved the change by up to 0.35
degrees at some phases. With one common period for the lines before and after a pulse, the lock point
moved by 0.6 degrees, and fitted against the free run's frequency every change came out 0.05 degrees
high. Taking 32 steps a cycle instead of 64 would have saved as much, but moved beta64 by 0.9 % and
the lock point by 0.4 degrees, and the step sets the oscillator's own frequency (0.3 % lower at 32).

Three whole split runs along the way are kept for the record: `after1_m50` (sweep at 2 ns, transfer
a run a pulse), `after_m50` and `after_m64` (sweep at 2 ns, transfer in one run). All three passed
the bench's checks, and their figures are not those of the code that stayed.

## What was kept

The band search, the trim's two tap runs and the two runs near the root stay, because each vctrl
needs its own start-up (a step of vctrl settles no faster, see `model-bench-time.md`) and kvco and the
fit come from the two runs near the root. The whole-loop run at the preset and the final free run
cannot be one run. The final run must be at the lock presets, and those need the whole loop's
frequency, the divider's delay and the loop's own pulse delays, which only the first run gives. The
divider's delay is steady to 0.2 ps from 8 ns on, but the whole loop's frequency still moves by about
4 ppm a nanosecond at 12 ns in m64 (8.8 ppm over 10 to 13 ns, 20.4 ppm over 12 to 15 ns), so the
whole-loop run keeps its 10 to 15 ns window and its probe edge at 15 ns. ngspice-45 saves a
transient's state with `snsave`, which would let the 16 transfer runs share one start-up. In a batch
deck `snload` stopped with "there is already a circuit loaded", and in pipe mode the resumed run
wrote no data, so it was not pursued here. It was made to work later, with a deck whose title names
a script and with the device temperatures set again after the load (`transfer-time.md`).

## Figures

Figures the bench prints, before (sign-off of 15b47ba) and after (`final_m50`, `final_m64`). m64
before was the whole-transistor run, so its lock and step figures are not those of the split run.

| figure | m50 before | m50 after | m64 before | m64 after |
| --- | --- | --- | --- | --- |
| betaNN | 0.229703 | 0.229706 | 0.18215 | 0.182151 |
| lock_rangeNN_mhz | 5.71225 | 5.71233 | 5.79802 | 5.79804 |
| dly_span_ps | 288.946 | 288.94 | 288.946 | 288.94 |
| dly_step_max_ps | 2.85099 | 2.84869 | 2.85099 | 2.84869 |
| pump_offset_ps | -0.871934 | -0.870823 | -2.23755 | -2.23595 |
| pump_icp_ua | 113.773 | 113.773 | 85.8979 | 85.8979 |
| pump_gain_ratio_min | 1.05615 | 1.05642 | 1.03389 | 1.03518 |
| pump_gain_ratio_max | 1.05708 | 1.05731 | 1.03773 | 1.03786 |
| bbpd_offset_ps | -0.7435 | -0.7435 | -0.7435 | -0.7435 |
| divider_delay_ps | 150.615 | 150.615 | 80.2262 | 80.2262 |
| pulse_load_shift_ps | 15.0747 | 15.111 | 11.249 | 11.2853 |
| buffer_load_shift_ps | 5.7497 | 5.79267 | 5.87059 | 5.91356 |
| preset_band | 13 | 13 | 12 | 12 |
| preset_icp | 36 | 36 | 27 | 27 |
| preset_inj_dly | 20 | 20 | 69 | 69 |
| preset_vctrl | 0.642364 | 0.642359 | 0.457575 | 0.457571 |
| trim_dn | 49 | 49 | 68 | 68 |
| kvco_mhz_per_v | 95.2526 | 95.2526 | 100.528 | 100.528 |
| search_vctrl | 0.640871 | 0.640871 | 0.453999 | 0.453999 |
| whole_loop_offset_ppm | -7.2061 | -7.2061 | 7.94334 | 7.94334 |
| preset_offset_ppm | -0.932167 | -0.870925 | 2.29151 | -1.25454 |
| align_error_ps | 0.482019 | 0.480575 | 0.440491 | 0.440606 |
| timing_residual_ps | 0.610453 | 0.607898 | 1.93454 | 1.93305 |
| balance_offset_ppm | 21.9099 | 21.8184 | 70.4753 | 70.4214 |
| vctrl_first_edge_error_mv | -5.17975e-05 | -5.36744e-05 | 3.3306e-05 | 0.00998472 |
| in_lock_band_deg | 2.27747 | 2.26959 |  | 2.01002 |
| step_corrected_pct | 90.1589 | 90.1723 |  | 74.4793 |
| step_error_pct | 2.08765 | 2.08132 | 6.36585 | 0.929329 |
| spur_dbc | -37.3599 | -37.3586 | -40.329 | -40.89 |
| power_mw | 19.8423 | 19.8423 | 21.1244 | 21.1331 |
| lock_cycles | 11 | 11 | 13 | 15 |
| held_cycles | 74 | 74 | 72 | 70 |
| count_errors | 0 | 0 | 0 | 0 |
| transferNN_e090 | -13.2498 | -13.2497 | -10.0655 | -10.0655 |
| transferNN_e270 | 12.9599 | 12.9597 | 10.2251 | 10.2252 |

The transfer, band, trim, kvco and vctrl search did not change, and neither did their figures. The
pump's offset moved by 0.001 to 0.002 ps, against a charge read to 0.01 fC (0.1 ps of lag), and its
gains by up to 0.0013, because the lags share one deck now and +-12 ps are no longer among them. The
sweep at 3 ns moved the load shifts by 0.04 ps, the alignment error by 0.001 ps and the balance by
0.1 ppm. preset_offset_ppm of m64 moved from +2.3 to -1.3 ppm only because the shorter final run
reads its frequency from 10 to 14.8 ns instead of 10 to 17 ns, while the whole loop's frequency still
drifts by about 4 ppm a nanosecond there. The final run's vctrl and edges, which the lock run takes,
are those of the same circuit, and vctrl at the first reference edge matched to 0.01 mV.

## Timing rows in the lock bench

The timing bench found the presets of both modes again at every corner (5 to 6.5 processor minutes)
only to run the pump over nine lags at the trim. The lock bench finds the same presets for its mode,
so it now runs the pump over the nine lags of `pump.LAGS_PS` in two decks in place of its three lags,
the arbiter's 20 mismatch samples beside the search, and takes the largest delay step from the sweep
it already runs. It prints its mode's pump offset, gain, timing budget and the arbiter's mean, sigma
and mean plus 3 sigma, and the timing bench is gone. The arbiter's samples run in both lock benches,
because both timing budgets need them and benches share no results.

The far-lag run for a zero beyond +-5 ps goes too, since the nine lags reach 50 ps either way. The zero
is now interpolated between the two nearest of nine lags, so it moved by up to 0.001 ps (m50 typical
-0.8708 to -0.8704 ps) and the gains now span every lag from 1 to 50 ps, as the project's rows ask.

Hand runs with the timing rows in the bench (`/work/runs/s20/me`, two ngspice at once on a machine
shared with four other workers' runs):

| figure | m50 typical | m64 slow_hot |
| --- | --- | --- |
| run | `m50_typical.out`, old transfer, search, pump and arbiter | `m64_slow_hot.out`, new transfer and search, old pump and arbiter |
| lock / held cycles | 11 / 74 (sign-off of f7126f9: 11 / 74) | 53 / 32 (53 / 32) |
| spur (dBc) | -37.36 (-37.4) | -42.89 (-42.9) |
| step error (%) | 2.08 (2.1) | 9.69 (9.7) |
| pump offset (ps) | -0.8704 (timing bench: -0.8704) | |
| pump gain min / max | 1.0300 / 1.0583 (timing bench: 1.0300 / 1.0583) | |
| arbiter mean plus 3 sigma (ps) | 3.110 (timing bench: 3.110) | |
| timing budget (ps) | 6.83 (timing bench: 6.8) | |
| pump, nine lags (processor minutes) | 3.99 | 2.89 |
| arbiter, 20 samples (processor minutes) | 5.51 | 4.53 |
| bench_cpu_min | 38.1 | 25.4 |

Both runs predate the cheaper arbiter search (`bbpd.md`, about 40 % less) and pump decks
(`pump-bench-time.md`, about 10 % fewer iterations), which were checked on their own benches.

In `.ci/run` of commit bc39b98 (clean clone, 8 cores, eight benches of one ngspice) the pump over nine
lags took 2.8 to 3.8 processor minutes a lock bench and the arbiter's 20 samples 2.4 to 3.2, and every
timing row (schematic) matched the timing bench of a08a694 to the digits it printed. The lock benches took 28 to
33 minutes a split run and 48.6 for the whole run at m64 typical, 202 of the run's 290
(`doc/lock-runs.rst`).

With the clean pump start, the filter-load run and the settling deck's calibration run and divider
buffer, `.ci/run` of commit 5e97b6b took 266.0 core-minutes (lock benches 178) and of commit 3e6d2d3,
the same bench code, 284.3 (lock benches 192.9: 45.3 for the whole run, 27.3 to 31.5 a split run),
both on clean clones with 8 cores. Between the two commits only docs and signoff/pending changed, so
the 18 core-minutes between them come from the machine (eight ngspice runs sharing it), not from the
decks; what on the machine differed was not traced. Both stay inside the 290
bound and over the 200 aimed at (signoff/pending, signoff_core_minutes).
