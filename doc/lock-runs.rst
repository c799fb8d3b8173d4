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

The m64 runs and the m50 runs at slow_hot and fast_cold are from ``.ci/run`` on a clean clone of
commit f2e4594 (run folders ``build/signoff/mainlane_clock/spec/loop64`` and ``loop50``). The m50
run at typical is from ``signoff sim signoff/mainlane_clock.toml loop50 --corner typical`` on a clean
clone of commit c946b04, which gives the last free run a whole fdiv period past settling. In f2e4594
that free run ended 0.4 ns before the first pulse at m50 typical, and the bench stopped.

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
     - 0.484
     - 0.525
     - 0.641
     - 0.644
     - 0.560
     - 0.646
   * - beta
     - 0.182
     - 0.116
     - 0.201
     - 0.230
     - 0.159
     - 0.226
   * - pump offset at the preset (ps)
     - -11.1
     - 2.7
     - -2.7
     - -0.7
     - -0.5
     - -2.8
   * - balance offset (ppm)
     - 457
     - -33
     - 136
     - 59
     - 24
     - 120
   * - vctrl at the first edge against the free run (mV)
     - 0.009
     - 0.004
     - 0.012
     - 0.004
     - 0.000
     - 0.007
   * - lock (cycles, at most 40)
     - 100 (rings)
     - 100 (rings)
     - 38
     - 58
     - 100 (rings)
     - 30
   * - held (cycles, at least 40)
     - 0
     - 0
     - 62
     - 42
     - 0
     - 70
   * - spur (dBc, at most -40)
     - -33.4
     - -32.7
     - -40.8
     - -37.7
     - -42.0
     - -38.3
   * - power (mW)
     - 20.9
     - 17.1
     - 26.4
     - 19.7
     - 15.9
     - 24.9
   * - vctrl drift over the last 20 cycles (kHz)
     - 3521
     - 2538
     - 195
     - 480
     - 4403
     - 232

"Rings" means that the loop reached the lock point and then oscillated about it by 20 to 30
degrees at 3 to 4 MHz without settling (``doc/notes/lock-ringing.md``). The first loop, with the kit
flip-flop PFD and a pump of five to six times its code current in gain, locked m64 in 15 / 20 / 13
cycles, aligned on the measured pump offset rather than on the arbiter.

Run time
--------

In the same ``.ci/run`` the whole-loop transients took 3.8 to 4.3 s per simulated ns (34 to 44
minutes for 515 to 659 ns), with six of them and the model and tank benches side by side on the
8-core machine, against an aim of 2 s/ns. Each lock bench took 61 to 68 minutes from its start, of
which the presets and block runs took about 25. The sign-off stage took 81 minutes and the whole of
``.ci/run`` 84 minutes, against the 75 aimed at. The figures come from the run folders' file times.
