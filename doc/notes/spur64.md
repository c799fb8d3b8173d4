# Reference spur in the 6.4 GHz mode

The limit is -40 dBc at the tank, read from the last 20 reference cycles of the lock run.

## Attempt 1: the first transistor loop

The first whole-loop run at typical (loop64 in the sign-off run, preset code 12, vctrl 0.453 V,
icp 32, inj_dly 31) locked in 15 cycles and gave -37.8 dBc. The injection was aligned to the pump's
measured static offset (fdiv 52.6 ps after ref_buf), and the run ended with fdiv 56.2 ps after
ref_buf, so the timing residual that the review's budget is about is only a few picoseconds here.
What is left is the injection itself: every pulse puts a burst of about 3 mA into the tank for
80 ps once a reference cycle, which modulates the tank's amplitude and phase at fref even when the
average phase error is zero. vctrl was still moving at the end of the run (49.7 kHz over the last 20
cycles), so the pump had not quite settled either.

Next steps, not yet tried: a smaller burst for the same beta (beta is 0.18, so there is room to
lower it towards 0.12 where the lock time still meets 40 cycles), and a longer run for the settled
value.

## Attempt 2: new detector and pump, aligned on the arbiter

The sign-off run of commit f2e4594 (schematic, `.ci/run` on a clean clone) gave -33.4 dBc at typical, -32.7 dBc at slow_hot and -40.8 dBc at
fast_cold (m64, last 20 of 100 cycles). The run started with vctrl where the injection balances the
pump's offset (balance_offset_ppm 457, -33 and 136), with the reference aligned on the arbiter. At
typical and slow_hot the loop rings about lock (`lock-ringing.md`), so these two figures are not those
of a settled loop, and vctrl still moved by 3.5 and 2.5 MHz-worth over the last 20 cycles. At
fast_cold, where the loop settled (drift 195 kHz), the spur meets the limit by 0.8 dB. The model that
would say where the loop settles and how much the drift moves the spur is not built, so the 1 dB
claim of a settled reading was not shown.

## Attempt 3: pumps 3b and 4c

With pump attempt 3b (sign-off run of commit 24d2ffe) every lock run settled, and the spur was
-34.1 / -44.9 / -40.1 dBc (typical / slow_hot / fast_cold). At typical the pump's zero sat 12.6 ps
from the arbiter's, so the injection had to hold 513 ppm of free-running offset, and the spur follows
that offset. Pump attempt 4c (sign-off run of commit fe63551) moved the pump's zero at the m64 trim to
-2.3 / -8.0 / +4.0 ps, and the spur to -39.8 / -41.5 / -36.6 dBc. Typical is now 0.2 dB short of the
limit, and fast_cold, where the offset changed sign, lost 3.5 dB. The balance offsets were 48 / 136 /
-198 ppm, so the spur tracks the offset that the injection holds, whatever its sign. In m50 the same
runs gave -38.4 / -41.5 / -37.3 dBc with balance offsets of 19 / -112 / -74 ppm, so m50 at typical
and fast_cold is short by more than the offset explains, and something else (probably the pulse
itself) sets its floor. The spur needs the pump's offset within about 2 ps at every corner, which
is the pump_offset row.
