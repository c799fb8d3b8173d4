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
