Lock runs
=========

The lock bench (``benches/lock.py``) first finds the presets that the logic would leave at its corner.
The band, the pump code and vctrl come from the oscillator on the loads it has in the loop
(``benches/presets.py``). One whole-loop free run at that vctrl then corrects vctrl to 32 fref, gives
the divider's delay and, from one reference edge at its end, the delays of ref_buf and of the
injection pulse with the loop's own loads. inj_dly is the code where the logic's search on the
arbiter ends, and vctrl is parked where the injection balances the pump's zero as the loop has it,
from one PFD and pump on mlc_bias with the loop's own edges and loads (``pump.loop_zero``,
``doc/notes/pump-loop-zero.md``). The hold point, where the pulse must land for that, moves the
probe's pulse delay by what the tank's phase does to the pulse centre there, and the free-running
offset is the one the transfer curve takes back at that point (``doc/notes/lock-point.md``). A last
free run at exactly those presets gives the start of the reference. Lock is the first cycle after
which the phase stays within 5 degrees of its mean over the last 20 cycles.

Two kinds of run follow.

* The whole-transistor run: every block on transistors from a first pulse 90 degrees after the lock
  point, for 85 reference cycles. The spur is read from the last 20.
* The split run, which the specification allows where a whole-transistor run takes over 30 minutes a
  corner. The settling run has a behavioural oscillator and dividers fitted to the corner's block runs
  (``benches/settling.py``) and every other block on transistors. It runs 85 cycles from the same
  90 degree step and gives lock and hold. The transistor run, beside it, starts the whole loop in
  lock at the presets' hold point. Its first 20 cycles give the spur and the power, and must
  stay within 5 degrees of their mean. A 90 degree reference step follows, and the next 10 cycles
  must count 32 tank cycles in every fdiv period and correct the step. The step model is compared
  with these 10 cycles.

Sign-off runs the whole-transistor run for m64 at typical (rows lock_typical and hold_typical) and
the split run for every other mode and corner. Commit 2c64f60 ran m64 typical split as well, to
shorten CI on a slower machine, and its split run's spur window lay 2.64 ps from rest against its
1.06 ps bound (schematic, ``.ci/run`` of that commit), so that bench failed (``doc/notes/spur-window-rest.md``,
``doc/notes/ci-landing-time.md``). ``make lock MODE=m50 CORNER=slow_hot`` runs the
whole-transistor run at any mode and corner, and ``make -j 6 locks`` runs all six.

Whole-transistor runs
---------------------

From ``make -j 6 locks`` on commit b0339fe (logs ``build/lock_MODE_CORNER.txt``, schematic, six
benches at once on 8 cores), with the presets at the hold point, where the pulse lands with its centre
moved by the tank (``doc/notes/lock-point.md``), and the injection bench on mlc_bias. Every run counted
32 tank cycles in every fdiv period. "Lag less the pump's zero" is the spur window's mean lag against
the zero the presets aim at, and dt comes from the window's net pump current.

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
     - 12, 27, 69
     - 7, 27, 63
     - 18, 27, 29
     - 13, 36, 108
     - 8, 38, 50
     - 18, 36, 31
   * - beta
     - 0.183
     - 0.100
     - 0.220
     - 0.229
     - 0.136
     - 0.249
   * - hold point after the lock point (degrees), pulse centre moved there (ps)
     - -1.77, +0.38
     - -6.94, +3.38
     - -10.72, +0.72
     - -5.95, +1.91
     - -22.99, +2.95
     - -4.19, -1.42
   * - free-running offset from the curve at the hold point, from its slope (ppm)
     - -25.9, -26.2
     - -71.1, -60.0
     - -164.4, -191.7
     - -117.6, -110.4
     - -250.4, -261.1
     - -101.6, -86.0
   * - lock / held (cycles), settling run
     - 14 / 71, 14 / 71
     - 19 / 66, 18 / 67
     - 14 / 71, 14 / 71
     - 11 / 74, 10 / 75
     - 15 / 70, 15 / 70
     - 10 / 75, 9 / 76
   * - spur (dBc)
     - -40.0
     - -43.9
     - **-36.7**
     - **-35.7**
     - **-37.4**
     - **-35.8**
   * - step model (%), settling gap (degrees)
     - 1.8, 3.9
     - 3.8, 9.2
     - 0.7, 7.7
     - 3.2, 4.3
     - 3.8, 6.5
     - 5.5, 3.5
   * - power (mW)
     - 21.1
     - 17.3
     - 26.7
     - 19.9
     - 16.0
     - 25.2
   * - pump's zero (ps)
     - +0.76
     - +2.72
     - +4.16
     - +1.97
     - +10.25
     - +2.23
   * - spur window: lag less the pump's zero (ps)
     - +0.73
     - +1.01
     - +1.11
     - -0.95
     - +1.00
     - -0.33
   * - spur window: I_net (nA), dt (ps)
     - +19.0, +1.04
     - +24.1, **+1.55**
     - +30.1, **+1.39**
     - -9.0, -0.47
     - +52.8, **+3.16**
     - -3.4, -0.15
   * - bound (ps), step's residue (ps)
     - 1.04, 0.25
     - 1.22, 0.65
     - 1.27, 0.27
     - 1.75, 0.36
     - 2.42, 1.17
     - 1.60, 0.27
   * - processor minutes
     - 34.3
     - 34.8
     - 34.6
     - 42.2
     - 39.1
     - 41.2

Misses are in bold. The windows of m64 typical, m50 typical and m50 fast_cold lie within their
bounds (m64 typical by 0.002 ps), and the bench fails on the other three. Those sit 1.0 to 1.1 ps
after the zero the presets aim at, against 1.1 to 3.2 ps in the runs of commit 55be7f3 below, and
dt fell from +3.77 / +2.88 / +5.14 ps to +1.55 / +1.39 / +3.16 ps. The step's residue on C1 explains
0.3 to 1.2 ps of dt, and at m64 slow_hot and m50 slow_hot the lag still rings 65 cycles after the
step. The spur at m64 typical now meets its limit, by 0.03 dB. The balance read on the curve at the
hold point differs from the slope's by -14 % to +19 %.

The runs of commit 55be7f3, with the presets at the pump's zero as the loop has it but the pulse
centre at the probe's delay and the balance from the curve's slope:

From ``make -j 6 locks`` on commit 55be7f3 (logs ``build/lock_MODE_CORNER.txt``, schematic, six
benches and a rest run at once on 8 cores), with the presets at the pump's zero as the loop has it and
beta from the injection bench on mlc_bias. The injection bench went back to ideal 20 uA sources after
that commit, because its sign-off run stopped at m64 fast_cold, where the split run started 5.2
degrees out of lock (``doc/notes/spur-window-rest.md``), so these figures are not yet those of this
code. Every run counted 32 tank cycles in every fdiv period. "Lag
less the pump's zero" is the spur window's mean lag against the zero the presets aim at, and the
window's offset from rest dt comes from its net pump current.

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
     - 12, 27, 69
     - 7, 27, 64
     - 18, 27, 29
     - 13, 36, 20
     - 8, 38, 52
     - 18, 36, 30
   * - beta
     - 0.183
     - 0.100
     - 0.220
     - 0.229
     - 0.136
     - 0.249
   * - lock / held (cycles), settling run
     - 14 / 71, 14 / 71
     - 19 / 66, 18 / 67
     - 14 / 71, 14 / 71
     - 11 / 74, 10 / 75
     - 15 / 70, 15 / 70
     - 10 / 75, 9 / 76
   * - spur (dBc)
     - **-39.7**
     - -45.1
     - **-35.9**
     - **-36.6**
     - **-38.3**
     - **-35.4**
   * - step model (%), settling gap (degrees)
     - 1.9, 3.6
     - 3.8, 7.2
     - 2.6, 6.6
     - 3.5, 5.0
     - 4.0, 4.8
     - 5.9, 4.3
   * - power (mW)
     - 21.1
     - 17.3
     - 26.7
     - 19.8
     - 16.0
     - 25.2
   * - pump's zero (ps)
     - +0.76
     - +2.72
     - +4.16
     - +1.97
     - +10.25
     - +2.23
   * - spur window: lag less the pump's zero (ps)
     - +1.08
     - +3.01
     - +2.55
     - +1.37
     - +3.15
     - -1.58
   * - spur window: I_net (nA), dt (ps)
     - +25.8, +1.41
     - +58.7, +3.77
     - +62.1, +2.88
     - +34.6, +1.79
     - +86.0, +5.14
     - -33.2, -1.45
   * - bound (ps), step's residue (ps)
     - 1.08, 0.32
     - 1.06, 0.28
     - 1.39, 1.25
     - 1.57, 0.37
     - 2.19, 1.39
     - 1.66, 0.05
   * - processor minutes
     - 46.6
     - 46.9
     - 46.8
     - 56.9
     - 52.9
     - 55.5

Misses are in bold. Only m50 fast_cold's window lies within its bound. The others sit 1.1 to 3.2 ps
after the zero the presets aim at, 65 cycles after the step, of which the step's residue on C1
explains 0.3 to 1.4 ps. The rest is the presets' own lock point: started there, the split run at
m64 slow_hot moved by 9 degrees (3.9 ps) over its first 20 cycles (``doc/notes/spur-window-rest.md``).
Against the whole-transistor runs of commit f468476 below (-40.3 / -41.7 / -36.4 dBc in m64 and
-37.9 / -39.4 / -36.1 dBc in m50), the spur improved by 3.4 dB at m64 slow_hot and fell by 0.4 to
1.3 dB elsewhere, so that m64 at typical now misses its limit by 0.3 dB.

The runs below are older.

These runs had the old pump start, which put about 16 fC on vctrl in the first cycle; the m64 runs
at typical and slow_hot with the clean start are in "Where the loop rests" below and in
``doc/notes/pump-start.md``. Every figure below comes from ``make -j 6 locks`` on commit f468476 (logs
``build/lock_MODE_CORNER.txt``, run folders ``build/runs/loop64`` and ``loop50``), on the schematic
with kit junction areas and estimated wire loads, one ngspice run a bench and six benches at once
beside other work. The settling run ran in the same bench from the same presets and the same step, so
the two can be set side by side. "Step model" is the largest gap between the transistor run and the
step model of ``model/step.py`` as a share of the step, and "settling gap" the largest gap between
the transistor run and the settling run.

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
     - 12, 27, 69
     - 7, 27, 64
     - 18, 27, 29
     - 13, 36, 20
     - 8, 38, 52
     - 18, 36, 30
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
   * - pulse delay in the loop against the sweep (ps)
     - +11.2
     - +13.7
     - +7.0
     - +15.1
     - +21.6
     - +14.1
   * - timing residual (ps) and balance offset (ppm)
     - 2.0, 74
     - 8.0, 186
     - -4.5, -180
     - 0.6, 23
     - -4.0, -98
     - -1.0, -36
   * - lock (cycles, at most 40)
     - 13
     - **52**
     - 13
     - 10
     - 24
     - 9
   * - held (cycles, at least 40)
     - 72
     - **33**
     - 72
     - 75
     - 61
     - 76
   * - spur (dBc, at most -40)
     - -40.3
     - -41.7
     - **-36.4**
     - **-37.9**
     - **-39.4**
     - **-36.1**
   * - step model (%, at most 20)
     - 6.3
     - 7.2
     - 9.3
     - 3.5
     - 5.6
     - 4.2
   * - power (mW)
     - 21.1
     - 17.3
     - 26.7
     - 19.8
     - 16.0
     - 25.2
   * - settling run: lock / held (cycles)
     - 15 / 70
     - 53 / 32
     - 17 / 68
     - 11 / 74
     - **42** / 43
     - 10 / 75
   * - settling gap (degrees)
     - 5.1
     - 5.2
     - 9.6
     - 4.9
     - 7.8
     - 4.6
   * - processor minutes: transistor run, settling run, whole bench
     - 28.8, 2.5, 46.3
     - 28.9, 2.7, 47.0
     - 30.2, 2.3, 47.9
     - 35.8, 3.4, 54.5
     - 33.2, 2.7, 50.7
     - 35.7, 3.3, 54.4

Misses are in bold. Every run counted 32 tank cycles in every fdiv period, and vctrl at the first
edge was within 0.01 mV of the free run at the same presets. m64 at slow_hot still settles late with
the dip to about -6 degrees near cycle 45, and the settling run shows the same dip (53 cycles against
52; ``doc/plots/lock64_slow_hot.png``), while the step model, which has an ideal pump and filter, does
not. The oscillator and the dividers are therefore not its cause. It lies in the transistor pump, PFD,
filter or bias, which both runs share. In m50 at slow_hot the settling run locks in 42 cycles against
24 on transistors, the largest disagreement between the two, and it was not traced. The spur now
meets its limit in m64 at typical and slow_hot. The pulse delays in the loop are 7 to 22 ps longer
than the delay-line sweep gives (``doc/notes/loop-presets.md``), and with the loop's own delays the
alignment and the balance point changed from the runs of commit fe63551.

The runs of commit fe63551, with the sweep's delays and the old sign of fdiv's lag in the alignment,
gave lock / held / spur of 14 / 71 / -39.8, 54 / 31 / -41.5 and 13 / 72 / -36.6 in m64 and 10 / 75 /
-38.4, 26 / 59 / -41.5 and 10 / 75 / -37.3 in m50 (typical / slow_hot / fast_cold).

Where the loop rests
--------------------

The locked loop's time constant, C beta f_osc / (Kvco g Icp) with the filter's whole capacitance C
and the pump's small-signal gain g Icp, is 400 to 900 reference cycles, so the lag and vctrl of an
85-cycle run hardly move whether the loop rests or not. The net pump current shows it at once. Every
lock bench reads it from the filter's charge, C1 dv(zero) + (C2 + loads) dv(vctrl), between points a
quarter reference period before two reference edges, where the PFD is idle. C1 and the load on vctrl
(C2, the varactors at rest, the pump and the wires) come from a small-signal run of the filter with
its loads at the preset and the corner: 32.07 and 2.38 pF at typical, 35.26 and 2.59 pF at slow_hot,
28.87 and 2.17 pF at fast_cold. Each window that gives a figure prints its current, the lag offset
it implies, I_net / (g Icp fref), and its mean fdiv lag.

The rest runs (``make rest MODE=m50 CORNER=slow_hot``, or ``make -j 6 rests``, outside CI) run the
whole loop on transistors from the lock bench's presets, with no step and the clean pump start of
``doc/notes/pump-start.md``, for 120 reference cycles. They print the net pump current, the mean fdiv
lag and vctrl every 10 cycles, and the loop's own pump zero P_loop = mean lag - I_net / (g Icp fref)
over cycles 40 to 120. The figures below come from ``make -j 6 rests`` on commit 5e97b6b's code
before its settling deck was mended, which the rest runs do not use (logs ``build/rest_MODE_CORNER.txt``, run folders ``build/runs/loop64/CORNER_rest`` and
``loop50``), on the schematic, 50 to 62 processor minutes a run with eight to ten ngspice runs on 8
cores. "Review" is the fourth review's reading of the old split run's transistor deck run on without a
step (200 cycles in m64, 150 in m50) or of the whole-transistor run at m64 typical, with the old pump
start.

.. list-table::
   :header-rows: 1

   * - mode, corner
     - lag (ps)
     - I_net (nA)
     - P_loop (ps)
     - pump bench zero (ps)
     - P_loop less the bench's (ps)
     - time constant (cycles)
     - I_net from cycle 40
     - review: lag, I_net, P_loop
   * - m64 typical
     - -0.95
     - -26.8
     - +0.55
     - -2.24
     - +2.79
     - 900
     - decays with the time constant
     - -0.6, about -12, about +0.1
   * - m64 slow_hot
     - -2.52
     - -69.5
     - +1.21
     - -8.17
     - +9.38
     - 476
     - rings, 12 nA between blocks
     - -2.1, -62, +1.3
   * - m64 fast_cold
     - +5.51
     - +35.5
     - +3.44
     - +4.09
     - -0.65
     - 796
     - decays with the time constant
     - +5.5, +39, +3.2
   * - m50 typical
     - +0.95
     - -12.1
     - +1.59
     - -0.87
     - +2.46
     - 540
     - decays with the time constant
     - not read
   * - m50 slow_hot
     - +9.12
     - -8.7
     - +9.56
     - +4.00
     - +5.56
     - 394
     - decays with the time constant
     - +9.4, -6, +9.7
   * - m50 fast_cold
     - -0.84
     - -66.5
     - +2.80
     - +0.96
     - +1.84
     - 518
     - decays with the time constant
     - not read

"Decays with the time constant" means that the last 10-cycle block lies within twice the spread
between blocks of what the first block after cycle 40 would have decayed to at the model's time
constant. None of the six is zero within that spread. At m64 slow_hot the current swings between
-45 and -85 nA after cycle 40, so its P_loop holds only to about 1 ps. The loop sits 0.4 to
3.7 ps from its own rest (the lag offsets above), and its pump zero lies -0.65 to +9.4 ps from the pump
bench's. The rest runs agree with the review's figures within 0.5 ps of P_loop, although the review's
runs had the old pump start. The first 10 cycles carry 3 to 7 fC more than their lag explains
(``doc/notes/pump-start.md``), so windows that give a figure start at cycle 40 where the run allows.

The table's P_loop turned net pump current into lag with the old pump bench's small-signal current,
from an ideal 20 uA bias. The loop's pump takes ib_cp from mlc_bias, which gives 16.7 uA at slow_hot
and 24.6 uA at fast_cold (``doc/notes/pump-loop-zero.md``). With the pump bench on mlc_bias the same
lags and currents give P_loop = +0.52 / +1.94 / +3.87 ps in m64 and +1.58 / +9.64 / +2.07 ps in m50
(typical / slow_hot / fast_cold), and these are the figures the rest of this page uses.

Presets at the loop's own pump zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock bench now takes the pump's zero from one PFD and pump run as the loop runs them
(``pump.loop_zero``): ib_cp from mlc_bias, ref_buf from mlc_refbuf on the pulse generator, mlc_tspc2,
the arbiter, the lock detector and the PFD, fdiv from mlc_tspc16's own output buffer on its three
detectors, and 14 cycles read in pairs with the settling carried to its limit. The presets, the
pump offset rows and the timing budget read this zero, and the old bench, now on mlc_bias for every
pump, gives the gain, the code current and the mismatch. From the block runs of ``make -j 6 locks``
on commit 55be7f3 (ps):

.. list-table::
   :header-rows: 1

   * - mode, corner
     - old bench
     - ``pump.loop_zero``
     - P_loop
     - deck less P_loop
   * - m64 typical
     - -2.24
     - +0.76
     - +0.52
     - +0.24
   * - m64 slow_hot
     - -8.17
     - +2.72
     - +1.94
     - **+0.78**
   * - m64 fast_cold
     - +4.09
     - +4.16
     - +3.87
     - +0.29
   * - m50 typical
     - -0.87
     - +1.97
     - +1.58
     - **+0.39**
   * - m50 slow_hot
     - +4.00
     - +10.25
     - +9.64
     - **+0.61**
   * - m50 fast_cold
     - +0.96
     - +2.23
     - +2.07
     - +0.16

The deck meets the 0.3 ps aimed at in three of the six and misses it by up to 0.48 ps in the
others, always late. Three attempts and their causes are in ``doc/notes/pump-loop-zero.md``, and the
gap is in signoff/pending (pump_loop_zero). The deck costs about 2.8 processor minutes a corner.

Spur windows at rest
~~~~~~~~~~~~~~~~~~~~

Every window that gives a spur prints its net pump current, the lag offset dt it implies, the bound
under which that offset moves the window's own spur by less than 1 dB,
0.122 10^(S/20) / (beta f_osc), and the margin between the two. After the 90 degree step of a
whole-transistor run it also prints the share of dt that the step's charge on C1 still holds by the
step model. The law was checked against two pairs of transistor windows with different offsets, and
held as a bound in both (``doc/notes/spur-window-rest.md``). The bench fails where a window lies
beyond its bound. The split runs' windows, which begin at the pump's enable edge, came within their
bounds at the fourth attempt recorded in that note: the transistor loop starts at the presets' hold
point, and the window in lock reads its charge on points that the reference step has not moved,
because vctrl carries about 3.5 mV of the tank's ripple and a moved point had put up to 67 nA into
the window.

The pump's zero over the force-tap window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing null trims the pump's zero P onto the arbiter's zero A with pfd_trim, about 1.5 ps a
step over +-24 ps. Below are P_loop - A at each preset, and at both ends of the force-tap window,
0.3 and 0.9 V, where P comes from ``pump.loop_zero`` at the trim's code (hand runs of this deck
before its aim run was added, with the deck's lag within 2.3 ps of each zero) shifted by the gap
between the deck and P_loop at the preset. A is the arbiter's nominal zero (-0.78 / -1.05 / -0.43 ps
at typical / slow_hot / fast_cold), and the last columns add its mean plus 3 sigma under mismatch
(3.11 / 4.36 / 2.02 ps).

.. list-table::
   :header-rows: 1

   * - mode, corner
     - P_loop - A at the preset (ps)
     - P - A at 0.3 V (ps)
     - P - A at 0.9 V (ps)
     - with the arbiter's 3 sigma, 0.3 / 0.9 V (ps)
   * - m64 typical
     - +1.30
     - -9.41
     - +17.27
     - 12.5 / 20.4
   * - m64 slow_hot
     - +2.99
     - +0.85
     - +5.01
     - 5.2 / 9.4
   * - m64 fast_cold
     - +4.30
     - -14.30
     - +12.70
     - 16.3 / 14.7
   * - m50 typical
     - +2.36
     - -6.68
     - +14.72
     - 9.8 / 17.8
   * - m50 slow_hot
     - +10.69
     - +0.89
     - **+42.30**
     - 5.2 / **46.7**
   * - m50 fast_cold
     - +2.50
     - -9.73
     - +8.92
     - 11.8 / 10.9

At m50 slow_hot the pump's up side runs out of headroom near 0.9 V (0.24 V below the 1.14 V supply
at code 38), and that end lies about 23 ps beyond the trim's range. Every other end lies within it,
the nearest at m64 typical and 0.9 V (20.4 of 24 ps).

The timing budget can't be met without pfd_trim at any mode and corner. Even at the presets the
arbiter's mean plus 3 sigma and the largest delay step take 4.1 to 8.0 ps of the 6 ps, and with
|P_loop - A| added the budget comes to 7.3 / 11.0 / 8.4 ps in m64 and 8.3 / 18.7 / 6.6 ps in m50.
Over the force-tap window P moves by 5 to 42 ps, so pfd_trim stays, and its range must grow at m50
slow_hot or the pump must keep its headroom to 0.9 V there.

The end nearest the trim's range, m50 slow_hot at 0.9 V, was run as a whole-transistor rest run
(``make rest MODE=m50 CORNER=slow_hot VCTRL=0.9``, which moves the reference to 157.15 MHz so that
the search's band gives 32 fref there). The pump's zero lay 41.8 ps from the injection's, so the
presets parked vctrl 79 mV lower, at 0.822 V, for a free-running offset of -1040 ppm that the
injection would have to hold. That is beyond its lock range of about 790 ppm (beta 0.159), and the
loop did not come to rest: over 120 cycles fdiv
slipped by an oscillator period, the net pump current stayed at 2.3 to 3.1 uA and vctrl climbed
from 0.822 to 0.908 V (log ``build/rest_m50_slow_hot_v0.9.txt``, 60 processor minutes). So at that
end the loop holds injection lock only with the pump's zero trimmed, which the trim's range does
not reach.

The end nearest the trim's range inside it, m64 typical at 0.9 V, did not rest either
(``make rest MODE=m64 CORNER=typical VCTRL=0.9``, reference at 201.71 MHz, 54 processor minutes). The
pump's zero there is +16.7 ps (+14.0 on the old bench), and the presets parked vctrl at 0.818 V for
-650 ppm, 71 % of the injection's lock range at beta 0.184. The lag left the injection's hold within
20 cycles, fdiv slipped by an oscillator period, and from cycle 40 the net pump current stayed near
2.6 uA with vctrl climbing to 0.901 V. The injection can't hold a pump zero 17 ps from its own at
either end, so the loop needs pfd_trim to rest there, and the in-loop gap at the ends could not be
read from a rest run. The ends in the table above carry the gap measured at the presets.

The settling deck now carries the loop's own divider output buffer and the injection pair as the
pulse generator's load (``doc/notes/settling-run.md``). Over cycles 40 to 85 after the 90 degree
step, from the presets and step of the whole-transistor runs of ``make lock`` (folders
``build/runs/loop64/typical`` and ``slow_hot``, clean pump start):

.. list-table::
   :header-rows: 1

   * - figure
     - m64 typical
     - m64 slow_hot
   * - whole-transistor run: I_net (nA), lag (ps), P (ps)
     - -25.1, -0.78, +0.64
     - -76.4, -2.51, +1.60
   * - settling run with fdiv from an ideal source
     - -217.7, -0.80, +11.4
     - -351.1, +0.54, +19.4
   * - settling run now
     - -74.6, -1.97, +2.22
     - -135.2, -5.50, +1.76
   * - lock / held, whole-transistor run
     - 15 / 70
     - 21 / 64
   * - lock / held, settling run now
     - 15 / 70
     - 18 / 67

The gap that is left is the subject of ``doc/notes/settling-run.md``.

Run on for 6 us (1200 cycles, m64 typical, same presets and step, 38 processor minutes; hand run in
/work/runs/trials), the mended deck comes to rest where its own pump zero lies. Its net pump current
falls from -64 nA over cycles 100 to 200 to -15 nA over cycles 1100 to 1200, about as fast as a time
constant of 680 cycles (900 in the model), and its lag rises from -1.6 to +0.7 ps toward its pump zero
of +1.5 ps. vctrl moves 4.6 mV from cycle 85 to the end, 72 ppm of held offset. The old deck, with
fdiv from an ideal source, moved fdiv from -0.2 to +10.5 ps and the held offset from -43 to -411 ppm
over the same time. The whole loop's own zero at this corner is +0.55 ps (rest run above).

Sign-off runs
-------------

From the sign-off stage of ``.ci/run`` on a clean clone of commit 5e97b6b with an empty HOME, 8 cores
(run folders ``build/signoff/mainlane_clock/spec/loop64`` and ``loop50``), with the clean pump start
and the mended settling deck. m64 at typical is the whole-transistor run, every other column the
split run. "Start" is the phase where the settling run ended and the transistor run began, "band"
the largest distance from the mean over the transistor run's first 20 cycles, and "corrected" the
share of the 90 degree step removed after 10 cycles. Net pump currents are over cycles 40 to 85 of the
settling run and over the spur's window (the transistor run's first 20 cycles in a split run, which
start at the pump's enable edge; the last 20 of the whole run), each with the window's mean lag.

.. list-table::
   :header-rows: 1

   * - figure
     - m64 typical
     - m64 slow_hot
     - m64 fast_cold
     - m50 typical
     - m50 slow_hot
     - m50 fast_cold
   * - lock / held (cycles)
     - 15 / 70
     - 18 / 67
     - 15 / 70
     - 11 / 74
     - 14 / 71
     - 10 / 75
   * - start, band (degrees)
     - whole run
     - +8.3, 1.5
     - -12.8, 3.7
     - -0.8, 2.1
     - -12.0, 3.0
     - -2.5, 1.5
   * - spur (dBc)
     - -40.2
     - -40.0
     - **-36.4**
     - **-38.4**
     - **-39.8**
     - **-36.7**
   * - step, corrected after 10 cycles
     - whole run
     - -88.1, 58 %
     - -88.8, 86 %
     - -88.6, 94 %
     - -87.4, 85 %
     - -89.8, 96 %
   * - step model (%)
     - 1.7
     - 5.1
     - 5.2
     - 2.3
     - 3.8
     - 3.2
   * - power (mW)
     - 21.1
     - 17.3
     - 26.7
     - 19.8
     - 16.0
     - 25.2
   * - settling run: I_net (nA), lag (ps)
     - -74.6, -1.97
     - -135.2, -5.50
     - +32.5, +4.88
     - -42.9, +0.01
     - -99.8, +5.53
     - -1.7, +1.06
   * - spur window: I_net (nA), lag (ps)
     - -22.5, -0.75
     - -113.3, -4.13
     - -37.0, +5.12
     - -89.9, +0.19
     - +25.9, +7.47
     - -152.0, -1.23
   * - processor minutes
     - 41.8
     - 25.5
     - 25.1
     - 29.4
     - 27.7
     - 28.7

Misses are in bold. Every transistor run counted 32 tank cycles in every fdiv period. Against the
sign-off run of commit 15b47ba, m64 at slow_hot now locks in 18 cycles (53) and m50 at slow_hot in 14
(42): both misses came from the pump's start kick and the settling deck's pump, not from the loop
(``doc/notes/pump-start.md``, ``doc/notes/settling-run.md``). The spur windows of the split runs still
carry the first cycles after the pump's enable edge, up to 152 nA (8 ps of lag offset) at m50
fast_cold, so their spurs are not yet figures of a loop at rest.

Processor time
--------------

Every bench prints the processor minutes of its ngspice runs by group (``cpu_GROUP_min``) and in all
(``bench_cpu_min``), and ``.ci/run`` prints the core count and each stage's processor minutes.

Before, in ``.ci/run`` of commit c14ad85 on an 8-core machine of this kind, the benches took about
465 processor minutes: 40 to 48 for each lock bench, 51 to 54 for each model bench and 15 to 16 for
each tank bench. The same code took 691 on another such machine and went red there. The groups
below were measured by hand at typical before the change, on a busy machine (lock bench: hand run
in /work/runs/lock/m64_typical_split with the old search; model and tank benches: their own
before-runs, ``doc/notes/model-bench-time.md`` and ``doc/notes/tank-bench-time.md``).

.. list-table::
   :header-rows: 1

   * - bench and group
     - before (minutes)
     - after, sign-off run (minutes)
   * - lock bench: band, trim and vctrl
     - 5.0 (nine whole-loop free runs)
     - 2.5 to 3 (loaded oscillator, ``benches/presets.py``)
   * - lock bench: whole-loop free runs at the preset and at the lock presets
     - 2.5
     - 2.0 to 2.5
   * - lock bench: delay line, arbiter, pump, transfer
     - 1.3, 1.1, 4.3, 4.0
     - 1.1 to 1.3, 0.4 to 0.5, 1.9 to 2.3, 2.1 to 2.6
   * - lock bench: settling run, 85 cycles
     - none
     - 2.3 to 2.8
   * - lock bench: transistor run
     - 440 to 563 ns from the 90 degree step, 24 to 30
     - 30 cycles in lock, 9.5 to 12; m64 typical 440 ns, 25.9
   * - model bench, one corner
     - 61.3 (arbiter 23.3, pumps 13.5, transfers 8.8, searches 9.2, noise 5.1, delay line 1.5)
     - 26.8 to 30.6 (at typical by hand: arbiter 10.5, pumps 8.3, searches 6.0, transfers 5.6, noise
       4.1, delay line 1.2)
   * - tank bench, one corner
     - 15.2
     - 11.6 to 12.6

In the sign-off run of commit 15b47ba on 8 cores the benches' ngspice runs took 285 processor
minutes (the sum of their bench_cpu_min), against the 200 aimed at: 85 for loop64, 76 for loop50,
87 for the model bench and 37 for the tank bench. The spec stage took 3601 s with the six runs of
``make locks`` and other hand runs on the machine for its first 25 minutes.

The lock transient's rate is set by its time step and its transistor count (``doc/notes/lock-run-time.md``).
At the 3.125 ps step every deck takes 322 time points a simulated ns and 3.2 Newton iterations a point,
and evaluating the devices takes 90 % of the time, so no single node drags the step. A 4 ps step in
m50 was 13 % faster at typical but stopped at fast_cold, and the lane load with one shared tail took
12 of the 594 transistors out for about 5 %. The m64 typical run of the sign-off took 25.9 processor
minutes for 440 ns, about 3.5 s per simulated ns with its settling run beside it, against 3.2 to 3.4
s/ns in the run of c14ad85 with six transients side by side. The 2 s/ns aimed at is not reached.

After the model bench's split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted pump-code fault (``tests/faults/pump_bits_crossed.patch``, row bandwidth64) reruns the
bench that prints bw64_mhz at all three corners, so that bench is paid twice. The model bench was
therefore split: ``model`` (``benches/model_rows.py``) keeps the specification's rows (bandwidth,
margin, cold start, jitter, supply jitter) with the pump's small-signal gain from two lags, and the
new ``timing`` bench (``benches/timing_rows.py``) takes the project's own rows (pump offset and gain
over nine lags, the arbiter under mismatch, the delay step and the timing budget), with presets of its
own. The tank bench reads each frequency from a fresh run at one code and one vctrl, at the tuning
ends and at the adjacent pairs that a small-signal ranking puts near the least overlap
(``doc/notes/tank-bench-time.md``); ``make curves`` runs every code. The lock bench runs its pump at
three lags in one deck and a shorter final free run (``doc/notes/lock-bench-time.md``).

Processor minutes from the sign-off run of commit a08a694 (``.ci/run`` on a clean clone, empty HOME,
8 cores, ``-j 4`` with two ngspice a bench), against that of commit 15b47ba:

.. list-table::
   :header-rows: 1

   * - bench
     - 15b47ba: typical, slow_hot, fast_cold
     - a08a694: typical, slow_hot, fast_cold
   * - loop64
     - 39.8, 22.3, 23.2
     - 37.7, 22.6, 22.1
   * - loop50
     - 25.5, 24.4, 26.4
     - 25.3, 23.7, 25.1
   * - model
     - 30.6, 29.7, 26.8 (every model and project row)
     - 12.6, 11.4, 12.5
   * - timing
     - (in the model bench)
     - 19.1, 19.4, 18.6
   * - tank
     - 12.3, 11.6, 12.6
     - 6.1, 6.6, 6.7
   * - benches of the spec stage
     - 285
     - 270
   * - planted pump-code fault (model bench at three corners)
     - not in the configuration (it would have cost about 87)
     - 43.6 (15.1, 14.5, 14.0): bandwidth64 1.66 to 1.95 MHz, caught at every corner

Within the benches at typical: loop50 spent 4.6 on presets and free runs, 4.6 on block runs (arbiter
0.2, delay line 0.9, pump 1.4, transfer 2.1), 2.7 on the settling run and 13.4 on the transistor run;
model 4.8 on presets, 1.1 on the pump, 4.8 on transfers and 2.0 on noise; timing 5.2 on presets, 7.1 on
the pump over nine lags, 5.7 on the arbiter's 20 samples and 1.1 on the delay line; tank 0.6 on the
tuning ends, 2.3 on pairs, 2.2 on Kvco and 1.0 on the start-up and ranking runs.

With the fault, the ngspice runs of the sign-off took about 314 processor minutes, against 372 for the
benches of 15b47ba with the same fault (285 and about 87); the spec stage ran 3134 s and the faults
863 s, 4012 s in all for ``.ci/run``, whose own processor-minute print read 0.0 in that run (its
``times`` ran in a command substitution, a subshell; fixed since, and checked on a short stage).

The aim of 200 processor minutes is missed. The lock benches take 157 of the 270, and their
transistor runs alone 73 (10.5 to 13.4 a split run, 26 for the whole run). The runs in this sign-off
were also slower than the same runs by hand: the m50 transistor run at typical took 13.4 minutes
(3.8 s a simulated ns) against 11.9 in the run of 15b47ba, and the model bench 12.6 against 9.4 in
its hand run (``doc/notes/model-bench-time.md``). What would reach 200 is in
``doc/notes/lock-bench-time.md`` and ``doc/notes/lock-run-time.md``: the transfer runs (2 to 2.5 a
mode in each lock and model bench, a pulse train that held at typical and failed at slow_hot), the
presets' two whole-loop free runs, and the transient itself, where a 4 ps step in m50 holds only if
every m50 deck moves to it together.

In that run the load stayed at 4 to 5 on 8 cores while the lock transients ran, because each bench
ran one transient with its second ngspice slot idle. ``make signoff`` now runs as many benches at once
as cores, with one ngspice run in each. ``.ci/run`` of commit f7126f9 on a clean clone (empty HOME, 8
cores, ``-j 8`` with one ngspice a bench) kept the load at about 8, gave every figure of the run of
a08a694 to the digits printed, and took 3767 s: 2820 s for the spec stage and 923 s for the faults,
with the pump fault caught at every corner again (bandwidth64 1.66 to 1.95 MHz). Its own print gave
362.2 core-minutes for the whole of ``.ci/run``. The benches' processor minutes rose with the load:

.. list-table::
   :header-rows: 1

   * - bench
     - f7126f9: typical, slow_hot, fast_cold
   * - loop64
     - 44.5, 26.2, 26.7
   * - loop50
     - 29.6, 28.4, 30.0
   * - timing
     - 20.6, 20.0, 20.1
   * - model
     - 13.8, 12.7, 15.1
   * - tank
     - 6.9, 7.3, 7.7
   * - planted pump-code fault (model at three corners)
     - 15.3, 14.6, 15.0

That is 310 for the spec-stage benches and 45 for the fault, 12 to 18 % more than the same runs at
four benches of two ngspice, and the spec stage was only 5 minutes shorter, because the timing bench,
listed after the others, ran last and alone. The configuration now lists the benches longest first
(loop64, loop50, timing, model, tank, logic), but in ``.ci/run`` of commit 16643b6 signoff still
started the tank and model benches before timing, so the listing does not set the order.

Timing rows in the lock benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing bench found both modes' presets again at every corner only to run the pump at the trim.
Each lock bench now runs the pump over the nine lags and the arbiter's 20 mismatch samples itself,
and gives its mode's timing rows; the timing bench is gone (``doc/notes/lock-bench-time.md``). The
pulse runs of the injection transfer resume from a snapshot of the free run
(``doc/notes/transfer-time.md``), the band search reads the band's point in one piped run
(``doc/notes/loop-presets.md``), the arbiter's search runs in one piped session a sample
(``doc/notes/bbpd.md``) and the pump decks start sooner (``doc/notes/pump-bench-time.md``).

``.ci/run`` of commit bc39b98 on a clean clone (empty HOME, 8 cores, ``-j 8`` with one ngspice a
bench) was green in 3524 s: 2919 s for the spec stage and 562 s for the faults, with the pump fault
caught at every corner (bandwidth64 1.65 to 1.95 MHz). Every figure of the results table in the
README, compared row by row with the benches' prints, came out as printed there from the run of
a08a694, except bandwidth64 at fast_cold, 0.944 MHz against 0.95. The
timing rows, from the schematic, match the timing bench of a08a694 to the digits it printed: pump offset -2.24 / -8.17 /
+4.09 ps (m64) and -0.87 / +4.00 / +0.96 ps (m50), arbiter mean plus 3 sigma 3.11 / 4.36 /
2.02 ps, timing budget 8.2 / 16.2 / 8.2 ps and 6.8 / 12.0 / 5.1 ps (typical / slow_hot / fast_cold).
Its own print gave 289.8 core-minutes for the whole of ``.ci/run``, against 362.2 for f7126f9.
A second clean-clone ``.ci/run``, of commit b1b68b0 (the ngspice runner's deck writing shared between
batch and piped runs, no circuit or bench change), gave every value of values.csv again in 3503 s and
293.5 core-minutes: spec stage 2863 s, faults 619 s, benches within the same minutes as below to
about 1 (loop64 47.6 / 28.9 / 29.2, loop50 33.3 / 31.2 / 32.5, model 11.0 / 10.4 / 11.7, tank 6.3 /
6.7 / 7.1, the pump fault 10.3 / 9.9 / 10.3).

.. list-table::
   :header-rows: 1

   * - bench
     - f7126f9: typical, slow_hot, fast_cold
     - bc39b98: typical, slow_hot, fast_cold
     - bc39b98: wall time (minutes), against half the time-out
   * - loop64
     - 44.5, 26.2, 26.7
     - 48.6, 28.7, 28.2
     - 48, 28, 28, against 55
   * - loop50
     - 29.6, 28.4, 30.0
     - 33.3, 30.5, 33.0
     - 33, 30, 33, against 55
   * - timing
     - 20.6, 20.0, 20.1
     - (in the lock benches)
     -
   * - model
     - 13.8, 12.7, 15.1
     - 10.7, 9.8, 10.8
     - 10, 9, 10, against 45
   * - tank
     - 6.9, 7.3, 7.7
     - 6.9, 7.6, 7.4
     - 6, 7, 7, against 30
   * - logic (Icarus, no ngspice)
     -
     -
     - 3, against 10
   * - benches of the spec stage (sum of bench_cpu_min)
     - 310
     - 255
     -
   * - planted pump-code fault (model at three corners)
     - 15.3, 14.6, 15.0
     - 9.3, 8.8, 9.2
     -

Within the lock benches (processor minutes, m64 typical / slow_hot / fast_cold, then m50):

.. list-table::
   :header-rows: 1

   * - group
     - loop64
     - loop50
   * - presets and the two whole-loop free runs
     - 4.6, 4.6, 4.8
     - 4.7, 4.3, 5.1
   * - pump over nine lags
     - 3.1, 3.3, 2.8
     - 3.8, 3.8, 3.5
   * - arbiter, 20 mismatch samples
     - 3.1, 3.2, 2.8
     - 2.8, 2.7, 2.4
   * - delay line, transfer
     - 1.2 and 1.4, 1.3 and 1.4, 1.3 and 1.3
     - 1.2 and 1.2, 1.5 and 1.2, 0.9 and 1.2
   * - settling run
     - 2.5, 3.0, 2.8
     - 3.5, 3.1, 3.4
   * - transistor run
     - 32.4 (440 ns, whole), 11.9, 12.2
     - 16.1, 13.7, 16.3

The model bench spent 4.4 to 4.8 on the presets of both modes, 2.3 to 2.5 on the transfers, 1.8 to
2.1 on noise and 1.3 to 1.4 on the pump; the tank bench 1.2 to 1.5 on start-up and ranking, 0.6 to
0.7 on the tuning ends, 2.3 to 3.3 on pairs and 2.6 to 2.7 on Kvco.

The lock transients ran at 4.0 to 4.6 s a simulated ns with the start-up included (m64 whole run
4.4, split runs 4.3 to 4.4; m50 4.0 to 4.6), against 3.5 to 3.8 in the run of f7126f9 and 3.2 to
3.4 with six lock benches of c14ad85. The whole-transistor run for m64 at typical took 32.4 processor
minutes and as many on the clock, against the 30 aimed at and 30.8 in f7126f9. With one ngspice a
bench, that bench's settling run waits for the transistor run and ends 2.5 minutes after it.

The aim of 200 core-minutes is still missed by about 90. The lock benches take 202 of the 255, their
transistor runs alone 103 and their timing rows (pump and arbiter) 37. Every run that both lock benches
need runs twice a corner, because benches share no results: the arbiter's samples (2.4 to 3.2 in
each) and the delay-line sweep.

In ``.ci/run`` of commit 5e97b6b (clean clone, empty HOME, 8 cores) the whole run took 266
core-minutes and 3366 s: the spec stage 2692 s and the two faults 654 s. The lock benches took 178
(41.8 whole, 25.1 to 29.4 a split run), the model bench 9.7 to 10.4 a corner and the tank bench 6.0 to
6.8. The transistor runs took 26.8 (whole) and 10.4 to 13.3 (split), the settling runs 2.7 to 3.3 with
0.2 to 0.3 for their calibration cycles, and the filter's small-signal run 0.03. The mended deck costs
about 0.7 more a settling run than the old one, and the lower total comes from a quieter machine (the
transistor runs took 32.4 and 11.9 to 16.3 in the run of bc39b98), not from the change.

The band held over temperature
------------------------------

The logic picks the bank code in a cold start and keeps it while the part runs. Each lock bench
takes the code of its own search and of a band search at 0.5 vdd at each end of -40 to 125 C that
its corner is not at, holds each code at the other ends of that range on the oscillator with its
loop loads (``presets.held``), and reads the frequency at the pump's limits, vctrl 0.2 and 1.0 V. The
margin is the smaller distance of the rate inside that reach, as a share of the rate, and the rows
band_held64 and band_held50 take the least one. On this design the held code falls out of reach by
up to 0.62 % at typical (m64, a cold start at 125 C held at -40 C) and 0.92 % at fast_cold (hand runs
of ``benches/presets.py --hold``, schematic; the table is in ``doc/notes/band-held-temperature.md``),
so both rows stand in ``signoff/pending``.

``make held-lock MODE=m50`` (also ``MODE=m64``, and ``VDD=1.14`` or ``1.26``) runs the whole loop on
transistors at tt and 125 C on the band and pump code of a cold start at 25 C (``lock.py
--search-temp 25``, with the hand run's corner moved by ``MLC_TEMP``), from the 90 degree step, and
fails unless it locks within the lock and hold rows' limits. Where 32 fref lies beyond the held
band's reach, vctrl starts at 1.0 V. It is not part of sign-off: a whole run takes over an hour of
processor time on the machines here. On this design the m50 run finds the rate beyond the held band's
reach (band 13, code 36) and starts vctrl at 1.0 V, -296 ppm from the rate; the loop does not lock
(``doc/notes/band-held-temperature.md``).
