# Injection transfer time

`injection.transfer` measures the phase change that one injection pulse gives the free oscillator.
It runs the oscillator with the whole injection path once without a reference edge and once for each
of 16 phase errors with one edge. The pulse fires 8 ns in (`FIRE`), after the start-up kick has died
down, and the phase is compared with the run without an edge over cycles 12 to 24 after the pulse. A
fit of 5 harmonics through the 16 changes gives beta, the lock point and the curve. Every run used to
start from the kick, so 8 of its 13 ns were start-up. The pulse runs now share that start-up and
resume from a snapshot of the free run, which halves the transfer's processor time with the same
figures.

## How the pulse runs resume

The free run pauses 0.1 ns (`LEAD`) before the earliest reference edge (`stop when time`), saves its
state with `snsave` and runs on to the end. Each pulse run is a new ngspice process that loads the
snapshot with `snload` into its own deck, which differs from the free run's only in the edge of the
reference source, and then resumes. The reference source sets its corners as breakpoints while the
run goes, so the resumed runs land on the edge as the runs from start-up did. A pulse run's crossings
start at the snapshot, so they are matched to the free run's by time rather than by count.

Three things in ngspice-45 had to be worked around.

| problem | what we do |
| --- | --- |
| A snapshot taken under KLU crashes ngspice on `resume` (also with a small RLC deck). | The transfer decks select Sparse with `.option sparse`. Up to the pause the free run gave exactly the crossings it gave under KLU. |
| `snload` refuses to load while a circuit is loaded, and a batch deck of a control section alone is itself a circuit. | ngspice makes an exception for a loaded circuit whose title holds the word "script", so the resume deck is titled that way and ends with `quit`. |
| `snload` sets up the device temperatures at 27 degrees C before it reads the snapshot, because `.temp` only reaches the circuit when an analysis starts, and a resumed analysis does not set them again. | After `snload` the deck re-sets the `tnom` of a resistor model to its own value (`altermod nudge tnom = 27`). A model change in mid-run makes ngspice set every device's temperature again, now at the run's own. The model's one resistor sits from ground to ground and adds nothing to the matrix. |

The third one matters. Without the `altermod`, the first resumed point at slow_hot (125 degrees C)
lay up to 25 mV off the uninterrupted run on the VCO bias (`xvco.gate`, `ib_vco`) and 19 mV off on
the reference buffer's `xrb.sn` (`exp/diag_slow`). The pulse came about 11 ps later after its edge,
and beta fell by 4.9 % and the lock point by 8.9 degrees (`v1/slow_hot_m64`). At typical (25 degrees
C) the error was 0.4 mV and about 10 fs a cycle of drift, small enough to pass unseen. With the
`altermod`, a resumed run at slow_hot took the same time points as the uninterrupted run, and all 152
node voltages matched it to 0.1 nV, the precision they were written with (`exp/diag_slow_nudge`).

## Figures

All figures come from the schematic, at inj_dly code 64. The setups are the model bench's presets at
typical (band 12 and 0.4540 V in m64, band 13 and 0.6409 V in m50) and the sign-off presets at
slow_hot (band 7 and 0.526219 V) and fast_cold (band 18 and 0.633302 V) in m64. The pulse delay at
code 64 is 550.6 ps at typical and 732.7 ps at slow_hot. The minutes are processor time of the
transfer's folder from the ledger of `sim.py`, with two ngspice runs at once on a shared machine, so
single figures spread by 20 % or more (the sign-off of 15b47ba gave 2.41 minutes for m64 at
typical). Runs before are in `/work/runs/s20/transfer/base/SETUP`, runs after in
`/work/runs/s20/transfer/v3/SETUP`.

| setup | beta before | beta after | lock point (deg) | largest curve move (deg) | fit rms (deg) | minutes |
| --- | --- | --- | --- | --- | --- | --- |
| m64 typical | 0.182152 | 0.182145 (-0.004 %) | 211.1 / 211.1 | 0.002 | 0.0071 / 0.0069 | 3.21 / 1.37 |
| m50 typical | 0.229709 | 0.229730 (+0.009 %) | 217.7 / 217.7 | 0.002 | 0.0054 / 0.0055 | 2.78 / 1.53 |
| m64 slow_hot | 0.116378 | 0.116367 (-0.009 %) | 241.7 / 241.8 | 0.012 | 0.0087 / 0.0088 | 3.29 / 1.39 |
| m64 fast_cold | 0.200234 | 0.200236 (+0.001 %) | 202.2 / 202.2 | 0.003 | 0.0106 / 0.0105 | 3.00 / 1.62 |

Pairs give the figure before and after. The time fell by 45 to 58 %. Counted in simulated time, m64 at
typical ran 17 runs of 12.3 ns before, and one such run and 16 of 4.9 ns after, which is 56 % less. In
m50 the runs are 13.4 and 6.1 ns long, 52 % less. Single phase changes moved by at most 0.003 degrees
and the pulse positions by at most 0.01 degrees.

The injection bench itself (`benches/injection.py` at typical, the delay-line sweep and both modes at
the bench's own band 15 and 0.6 V) gave the figures below (`/work/runs/s20/transfer/bench_before`
and `bench_after`). Every printed curve value moved by at most 0.002 degrees in m64 and 0.003 degrees
in m50, and the sweep did not change.

| figure | before | after |
| --- | --- | --- |
| beta64 | 0.18504 | 0.18505 |
| lock_range64_mhz | 5.8901 | 5.8902 |
| inj_offset64_deg | 212.40 | 212.40 |
| transfer64_fit_rms_deg | 0.0102 | 0.0100 |
| beta50 | 0.22396 | 0.22397 |
| lock_range50_mhz | 5.5694 | 5.5696 |
| inj_offset50_deg | 218.80 | 218.80 |
| transfer50_fit_rms_deg | 0.0056 | 0.0058 |
| transfer minutes, m64 / m50 | 3.30 / 2.74 | 1.53 / 1.56 |
| bench_cpu_min | 7.19 | 4.07 |

The lock point is read on a grid of 0.1 degrees. The free frequency moved by up to 1.6 ppm, because
the pause puts a breakpoint inside the 10 cycles it is read over. Note that the free run's log shows
"doAnalyses: Too many iterations without convergence" after the pause. ngspice prints it for every
interrupted analysis, and the run is fine.

## What was tried on the way

**A resumed run without a pulse as the reference.** The first version compared every pulse run with
a run resumed from the snapshot without an edge, to cancel any error of the resume. Once the
temperatures were right the resume was exact, and the free run itself serves (`v2/SETUP` holds that
version's runs, which agree with the ones after within the table's last digit).

**Initial conditions from the free run.** We also gave the free run's state back as initial
conditions. The free run paused at the branch time and wrote every node voltage and the currents of
the coil's eight inductors there. A new run then started with `.ic` on every node and `uic`, with the
inductor currents set by `alter @l.xcoil.lo_p[ic]` and so on, and without the start-up kick. KLU
stops such a run ("the needed element doesn't exist in the matrix", then out of memory), so it ran
under Sparse. It did not start where the free run was: at the first time point the VCO bias
`ib_vco` stood at -0.05 V instead of 0.48 V, and 10 ps in nodes of the pulse generator lay up to
0.85 V off (`exp/uic_slow`). We did not find out which devices ignore the initial conditions, and
dropped this in favour of the snapshot.

**Not tried.** A shorter compare window and fewer phase errors were not run, since the snapshot met
the aim with the figures unchanged and each would move them.

The experiments are under `/work/runs/s20/transfer/exp`. `drive.py` there runs one setup with a given
copy of `injection.py`, and `compare.py` compares it with the runs before.
