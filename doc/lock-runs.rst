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

Every run below is from ``.ci/run`` on a clean clone of commit 24d2ffe with an empty HOME (run folders
``build/signoff/mainlane_clock/spec/loop64`` and ``loop50``), with attempt 3b of the pump
(``doc/notes/pump-offset.md``). "Step model" is the largest gap between the transistor run and the step
model of ``model/step.py`` on the same step, fed by the bench's own block runs, as a share of the step.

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
     - 12, 27, 74
     - 7, 27, 69
     - 18, 27, 33
     - 13, 36, 117
     - 8, 38, 60
     - 18, 36, 38
   * - vctrl at the first edge (V)
     - 0.488
     - 0.533
     - 0.643
     - 0.645
     - 0.564
     - 0.645
   * - beta
     - 0.182
     - 0.116
     - 0.201
     - 0.230
     - 0.159
     - 0.226
   * - pump offset at the preset (ps)
     - -12.6
     - -3.8
     - -3.3
     - -1.0
     - -4.1
     - -2.3
   * - balance offset (ppm)
     - 513
     - 118
     - 160
     - 72
     - 110
     - 103
   * - vctrl at the first edge against the free run (mV)
     - 0.003
     - 0.001
     - 0.008
     - 0.004
     - 0.000
     - 0.004
   * - lock (cycles, at most 40)
     - 16
     - 50
     - 14
     - 10
     - 24
     - 10
   * - held (cycles, at least 40)
     - 69
     - 35
     - 71
     - 75
     - 61
     - 75
   * - spur (dBc, at most -40)
     - -34.1
     - -44.9
     - -40.1
     - -38.6
     - -40.4
     - -38.5
   * - step model (%, at most 20)
     - 9.0
     - 6.8
     - 8.4
     - 4.3
     - 8.0
     - 5.3
   * - power (mW)
     - 21.1
     - 17.3
     - 26.7
     - 19.9
     - 16.0
     - 25.2
   * - vctrl drift over the last 20 cycles (kHz)
     - 49
     - 181
     - 36
     - 2
     - 21
     - 6

Every run settles. m64 at slow_hot, with the weakest injection, overshoots to +4.7 and then -6.0
degrees about cycle 45 before it settles, so it leaves the 5 degree band late and misses both lock
rows. The step model does not show that overshoot, so something of the pump's follower is probably
still left at slow_hot. The m64 spur at typical follows the pump's static offset of -12.6 ps, which
the injection must hold as 513 ppm of frequency.

The runs of commit f2e4594, with attempt 2b of the pump, rang about lock at 3 to 4 MHz at typical and
slow_hot (``doc/notes/lock-ringing.md``), and the first loop, with the kit flip-flop PFD, locked m64
in 15 / 20 / 13 cycles aligned on the measured pump offset rather than on the arbiter.

Run time
--------

In the same ``.ci/run`` signoff ran eight benches at a time, the three tank benches and five lock
benches first. The lock benches took 72 to 80 minutes, of which 35 to 37 went to the presets and block
runs, three and a half times their time on an idle machine (10 minutes), and 37 to 43 to the whole-loop
transients, at 5.0 to 5.2 s per simulated ns for the 440 ns of m64 and 4.1 to 4.6 s/ns for the 557
to 563 ns of m50. The model benches took 15 to 33 minutes and the tank benches 13 to 14. The sign-off
stage took 86 minutes and the whole of ``.ci/run`` 5180 s (86 minutes), against the 75 aimed at. For
the first 17 minutes one more lock run and a pump bench of ours ran beside it. The figures come from
the run folders' file times and CI's stage lines.

The run is CPU-bound. From single runs we estimate its work at about 600 minutes of one core, of
which the whole-loop free runs of the presets (ten in each lock bench and eighteen in each model
bench, about a minute each) are a fifth. A free run without the PFD, arbiter, lock detector and pump,
which do not load the tank, gave a frequency 2.6 ppm from that of the whole loop at m64, band 12 and
0.483 V (scratch run) in about a third of the time. It is not used yet.
