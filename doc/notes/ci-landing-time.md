# CI past its landing limit on a slower machine

## What happened

`.ci/run` of commit 477ef4a ran on a clean clone with an empty HOME. The machine had 8 cores:
AMD EPYC, family 23 model 1, 2.0 GHz, under KVM, with about 3 % steal. Its benches took 2.2 to 2.6
times the processor minutes of the same benches in the earlier CI runs:

| bench | this machine | `.ci/run` of 3e6d2d3 |
|---|---|---|
| tank | 14.2 to 15.7 | 6.3 to 7.3 |
| model | 25.9 to 27.1 | 10.1 to 10.7 |
| split lock runs | 64.7 to 74.9 | 27.3 to 31.5 |

The whole-transistor run for m64 at typical took the longest:
- Its presets and settling run took 36.7 minutes, from 09:40:34 to 10:17:14.
- Its 440 ns transient then ran at about 80 ns per 12.5 minutes.
- That would end the bench about 108 minutes after it started, against its 110-minute time-out.

The faults stage comes only after the spec stage. Its planted pump fault reruns the model bench at three corners, about 20 minutes here. That chain alone would end CI at about 130 minutes, past the 120 within which a run must land.

The run was stopped once every split lock bench, the model, tank and logic benches had passed
(`SIGNOFF_DIR` folders of that run, not kept).

## Cause

The whole-transistor run cannot be split over cores, and it needs its presets before it starts. On
this machine it is over 70 minutes of one ngspice run, so it sets the slowest chain by itself,
whatever the other benches do. The specification allows its two runs, the settling run and cycles on
transistors started in lock, wherever a whole-transistor run takes over 30 minutes a corner. The
whole run at m64 typical took 32.4 processor minutes on the faster machine, and over 70 here.

## Fix tried: the split run at m64 typical too

Commit 2c64f60 made sign-off run the split run at every mode and corner, m64 typical too. The
whole-transistor runs stayed in `make -j 6 locks`.

Its `.ci/run` went red. The run was on a clean clone with an empty HOME, on another machine of this
kind: 8 cores, AMD EPYC family 26 model 2, under KVM.

- The spec stage took 1612 s, the faults stage 466 s, and the whole run 2101 s and 192.2 core-minutes.
- Processor minutes a bench: split lock runs 20.3 to 23.2, model 7.2 to 7.6, tank 4.5 to 5.0.
- At m64 typical the split run's spur window lay 2.64 ps from rest, against its 1.06 ps bound. The
  lock bench failed there, and lock_typical, hold_typical, power64, spur64 and every other row that
  reads that bench gave no value (`doc/notes/spur-window-rest.md`).

The split run is not at rest at m64 typical. The whole run, whose window lay within its bound in
make locks on b0339fe, is the right run there, so sign-off runs the whole run at m64 typical again.

## What stays open

On the slower machine, the whole run at m64 typical alone sets a chain of about 130 minutes, with
the faults after it. The row `signoff_core_minutes` in `signoff/pending` records that, with the
figures of the last clean-clone run. m64 typical can go split once the presets put the transistor
loop at its own hold point (row `settled_spur`). That waits for the timing null.

## Check

`.ci/run` of commit 47a77e2, on a clean clone with an empty HOME on the family 26 machine above,
passed in 2539 s and 204.2 core-minutes. The spec stage took 2023 s and the faults stage 502 s. The
whole run at m64 typical took 33.6 processor minutes, and its spur window lay within its bound by
0.002 ps, as in make locks on b0339fe. The split runs took 19.9 to 23.2 processor minutes.

`.ci/run` of commit 45b4f8c, which prints the split windows in parts, passed the same way: 2452 s and
204.6 core-minutes, the spec stage 1971 s and the faults stage 466 s. The whole run at m64 typical
took 1971 s of wall time against its bench's 110 minutes. The split runs took 1228 to 1432 s, the
model 429 to 452 s against 90 minutes, and the tank 252 to 286 s against 60 minutes.
