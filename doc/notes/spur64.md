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
