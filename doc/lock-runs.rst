Lock runs
=========

The lock bench (``benches/lock.py``) first finds the presets that the logic would leave at its corner.
The band, the pump code and vctrl come from the oscillator on the loads it has in the loop
(``benches/presets.py``). One whole-loop free run at that vctrl then corrects vctrl to 32 fref, gives
the divider's delay and, from one reference edge at its end, the delays of ref_buf and of the
injection pulse with the loop's own loads. inj_dly is the code where the logic's search on the
arbiter ends, and vctrl is parked where the injection balances the pump's offset. A last free run at
exactly those presets gives the start of the reference. Lock is the first cycle after which the phase
stays within 5 degrees of its mean over the last 20 cycles.

Two kinds of run follow.

* The whole-transistor run: every block on transistors from a first pulse 90 degrees after the lock
  point, for 85 reference cycles. The spur is read from the last 20.
* The split run, which the specification allows where a whole-transistor run takes over 30 minutes a
  corner. The settling run has a behavioural oscillator and dividers fitted to the corner's block runs
  (``benches/settling.py``) and every other block on transistors. It runs 85 cycles from the same
  90 degree step and gives lock and hold. The transistor run then starts the whole loop in lock, at
  the phase where the settling run ended. Its first 20 cycles give the spur and the power, and must
  stay within 5 degrees of their mean. A 90 degree reference step follows, and the next 10 cycles
  must count 32 tank cycles in every fdiv period and correct the step. The step model is compared
  with these 10 cycles.

Sign-off runs the whole-transistor run for m64 at typical (rows lock_typical and hold_typical) and
the split run for every other mode and corner. ``make lock MODE=m50 CORNER=slow_hot`` runs the
whole-transistor run at any mode and corner, and ``make -j 6 locks`` runs all six.

Whole-transistor runs
---------------------

SECTION_WHOLE

Sign-off runs
-------------

SECTION_SIGNOFF

Processor time
--------------

SECTION_CPU
