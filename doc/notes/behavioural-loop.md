# Behavioural loop

The behavioural loop (`benches/behavioural/loop.py`) carries the oscillator as its phase against
32 fref, pulled by the injection through the impulse response of a current burst, so a pulse of
width w centred on the tank's peak moves the phase by beta sin e with beta proportional to
sin(pi w / T). The PFD is event-driven, the pump is an ideal current, and the filter is `mlc_lpf`
with the kit's rppd and cap_cmim.

## Results at typical, m64, icp 107 uA, Kvco 100 MHz/V

| beta | lock_cycles from 90 degrees | final phase (deg) |
|---|---|---|
| 0.10 | 22 | -1.5 |
| 0.15 | 16 | -0.1 |
| 0.25 | 11 | 1.2 |

With a 5 ps mismatch between the injection and divider paths (beta 0.15), the run still locks in 15
cycles, but the phase creeps from 1.3 to 3.0 degrees over the last 70 cycles while vctrl climbs
1.3 mV. The pump is still building the frequency offset that balances the mismatch, with a time
constant of microseconds, so the last 20 cycles of a 100-cycle run do not show the settled state.

## Failure: the first run never locked

The first run started with `uic`. The filter capacitors then began with the full supply across them,
because the internal node of each cap_cmim had no initial condition, and vctrl started near 1.16 V
instead of 0.6 V. The oscillator ran 50 MHz fast and slipped cycles throughout. We now solve the
operating point with `.ic` on vctrl and the filter node (the phase integrator gets a 10 TOhm leak so
that the operating point exists), and the loop locks as in the table.

## From the behavioural loop to transistors

The blocks were not swapped into the behavioural loop one at a time. Every block was built and
measured on its own bench in parallel, and the whole transistor loop was then closed in one step in
`benches/loop64.py`. What that step broke, in the order it was met:

1. The oscillator's free-running frequency crept for tens of nanoseconds after start-up, so presets
   from short runs were 0.2 % off (`vco-bias-settling.md`).
2. The frequency depends on the time step, so presets from runs at another step were 5 MHz off
   (`loop-presets.md`).
3. The trapezoidal rule at 4 ps stopped the run at 40 ns (`loop-presets.md`).
4. With the real PFD in front of it, the pump's net charge per cycle is zero only when fdiv trails
   ref_buf by about 56 ps, where its own bench, with a PFD model of kit cells, gives -0.1 ps. The lock
   bench therefore aligns the injection to the measured offset, and the review's timing budget stays
   open (`signoff/pending`, timing_budget).
