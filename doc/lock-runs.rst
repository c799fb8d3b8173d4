Lock runs
=========

Every figure below comes from the whole-transistor lock bench (``benches/lock.py``) on the
schematic, with kit junction areas and estimated wire loads. The bench first finds the presets that
the logic would leave at its corner: the band that its search keeps, the pump code of its trim from
integer fdiv counts at the two force taps, vctrl for 32 fref at that band, and inj_dly where the
arbiter's search ends. It then parks vctrl where the injection balances the pump's offset, runs a
free run at exactly those presets, and starts the reference for a first pulse 90 degrees after the
lock point. Lock is the first cycle after which the phase stays within 5 degrees of its mean over
the last 20 cycles, and the spur is read from those 20 cycles.

``make lock MODE=m50 CORNER=slow_hot`` runs one of them, with its plot in ``doc/plots/``.

Runs
----

Every run below is from the sign-off stage of ``.ci/run`` on a clean clone of commit fe63551 with an
empty HOME (run folders ``build/signoff/mainlane_clock/spec/loop64`` and ``loop50``), with attempt 4c
of the pump (``doc/notes/pump-offset.md``) and the three-gate arbiter (``doc/notes/bbpd.md``). "Step
model" is the largest gap between the transistor run and the step model of ``model/step.py`` on the
same step, fed by the bench's own block runs, as a share of the step.

.. list-table::
   :header-rows: 1

   * - figure
     - m64 typical
     - m64 slow_hot
     - m64 fast_cold
     - m50 typical
     - m50 slow_hot
     - m50 fast_cold
   * - band, pump code, inj_dly
     - 12, 27, 72
     - 7, 27, 67
     - 18, 27, 31
     - 13, 36, 24
     - 8, 38, 57
     - 18, 36, 36
   * - vctrl at the first edge (V)
     - 0.458
     - 0.534
     - 0.623
     - 0.642
     - 0.552
     - 0.635
   * - beta
     - 0.182
     - 0.116
     - 0.201
     - 0.230
     - 0.159
     - 0.226
   * - pump offset at the preset (ps)
     - -2.3
     - -8.0
     - +4.0
     - -0.9
     - +4.1
     - +0.9
   * - balance offset (ppm)
     - 48
     - 136
     - -198
     - 19
     - -112
     - -74
   * - vctrl at the first edge against the free run (mV)
     - 0.002
     - 0.002
     - 0.001
     - 0.003
     - -0.003
     - 0.003
   * - lock (cycles, at most 40)
     - 14
     - 54
     - 13
     - 10
     - 26
     - 10
   * - held (cycles, at least 40)
     - 71
     - 31
     - 72
     - 75
     - 59
     - 75
   * - spur (dBc, at most -40)
     - -39.8
     - -41.5
     - -36.6
     - -38.4
     - -41.5
     - -37.3
   * - step model (%, at most 20)
     - 6.3
     - 6.4
     - 9.5
     - 4.2
     - 6.2
     - 5.2
   * - power (mW)
     - 21.1
     - 17.3
     - 26.7
     - 19.8
     - 16.0
     - 25.2
   * - vctrl drift over the last 20 cycles (kHz)
     - 18
     - 288
     - 35
     - 42
     - 68
     - 48

Every run settles. m64 at slow_hot, with the weakest injection, still settles late (54 cycles) and
misses both lock rows, and the step model does not show why. The spur follows the free-running offset
that the injection must hold to balance the pump's offset: at m64 typical it went from -34.1 dBc with
pump 3b (-12.6 ps, 513 ppm) to -39.8 dBc with 4c (-2.3 ps, 48 ppm), while at fast_cold, where the
offset is now +4.0 ps, it lost 3.5 dB (``doc/notes/spur64.md``).

The runs of commit 24d2ffe, with attempt 3b of the pump and the one-gate arbiter, gave lock / held /
spur of 16 / 69 / -34.1, 50 / 35 / -44.9 and 14 / 71 / -40.1 in m64 and 10 / 75 / -38.6, 24 / 61 /
-40.4 and 10 / 75 / -38.5 in m50 (typical / slow_hot / fast_cold). The runs of commit f2e4594, with
attempt 2b, rang about lock at 3 to 4 MHz at typical and slow_hot (``doc/notes/lock-ringing.md``), and
the first loop, with the kit flip-flop PFD, locked m64 in 15 / 20 / 13 cycles aligned on the measured
pump offset rather than on the arbiter.

Run time
--------

The lock bench now leaves the detectors and the pump out of its search runs, runs the delay-line sweep
and the arbiter beside the search, reads the divider's delay from one whole-loop free run beside the
pump and injection runs, and every transient deck uses the KLU solver (``doc/notes/loop-presets.md``).
KLU took 14 % less time than Sparse on a 9 ns whole-loop run, with tank crossings within 0.2 fs. This
ngspice has no noise analysis with KLU, so the noise decks keep Sparse. Each bench prints the
processor time of its ngspice runs (bench_cpu_min).

In the sign-off run of commit fe63551, with eight benches at a time, the lock benches spent 20 to 23
minutes on presets and block runs (35 to 37 before) and 44 to 52 minutes on the whole-loop transients,
at 6.2 to 6.4 s per simulated ns in m64 and 4.6 to 5.5 s/ns in m50, because the model benches ran
beside them. loop50 at fast_cold could start only when the first tank bench ended, 17 minutes in.
The benches took about 540 minutes of one core: 48 to 56 for each lock bench, 56 to 60 for each model
bench and 17 to 18 for each tank bench. The sign-off stage took 4834 s (81 minutes) up to its faults,
and the run was stopped there. The same processes take more processor time when more of them share
the cores: in the run below the benches took about 465 minutes of one core (lock benches 40 to 48,
model 51 to 54, tank 15 to 16).

``make signoff`` now passes -j 13, which lets signoff start all six lock benches in the first wave
(with eight at a time loop50 at fast_cold waited for a tank bench), and the model bench runs at the
lowest priority, so the lock transients, the longest chain, keep their cores. In ``.ci/run`` on a clean
clone of commit c14ad85 with an empty HOME (figures identical to those above), the lock benches spent
19 minutes on presets and block runs and 23 to 30 minutes on the transients, at 3.2 to 3.4 s/ns in m64
and 3.0 to 3.2 s/ns in m50. The model benches, which had the spare cores only, ended 59 minutes in.
The stages took: packages 2 s, tables 14 s, test 2 s, sign-off 3668 s (spec 3535 s, faults 133 s),
in all 3686 s (61 minutes). The lock transient is still over the 2 s/ns aimed at.
