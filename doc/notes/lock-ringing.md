# Lock runs ring about lock with the new detector and pump

## What was seen

The sign-off run of commit f2e4594 (schematic, `.ci/run` on a clean clone) ran the lock bench with
the new detector and pump (attempt 2b of `pump-offset.md`), aligned on the arbiter's zero as the
logic aligns. The loop reached lock within about 20 cycles of the 90 degree step at every corner, but
at three of six runs it then rang about the lock point and never stayed within the 5 degree band.

| run | beta | balance (ppm) | lock / held cycles | ringing |
|---|---|---|---|---|
| m64 typical | 0.182 | 457 | 100 / 0 | 10, -18, 22 and -22 degrees at its turns, about 54 cycles a period (3.7 MHz), growing |
| m64 slow_hot | 0.116 | -33 | 100 / 0 | +-30 degrees, about 60 cycles a period (3.3 MHz) |
| m64 fast_cold | 0.201 | 136 | 38 / 62 | decays, within 3 degrees from cycle 40 |
| m50 typical | 0.230 | 59 | 58 / 42 | settles late (run of commit c946b04) |
| m50 slow_hot | 0.159 | 24 | 100 / 0 | rings, vctrl still moving 4.4 MHz-worth over the last 20 cycles |
| m50 fast_cold | 0.226 | 120 | 30 / 70 | decays |

vctrl swings by about +-15 mV with the phase at typical (0.455 to 0.498 V), so the oscillator's
frequency moves by about +-1.5 MHz at 100 MHz/V. In the first loop, whose pump had five to six
times its code current of gain near zero lag, the same bench locked within 13 to 20 cycles at every
corner of m64.

## What it points at

The runs that ring are those with the weakest injection (slow_hot), or with the largest timing
residual between the pump's zero and the arbiter's (typical m64, where the pump sits 11 ps from its
zero at code 27 and 0.48 V and the injection must hold 2.9 MHz of offset). The ringing frequency is
close to the filter's second pole, 1 / (2 pi R C2) = 4.0 MHz with 20 kOhm and 2 pF, and well above
the tracking loop's 1 MHz crossover. We think the injection's per-cycle phase correction and the
pump's proportional path through R form a second loop there with little damping, which the earlier
pump's larger gain happened to damp. This has not been checked: the step model of the combined loop
(injection and pump together) that would show it is not built.

## Cause: the pump's parking node

We reran the first 200 ns of the m64 typical lock deck of that sign-off run with the pump, the oscillator
and the filter each joined to vctrl through a 0 V source, so that each one's current into vctrl could be
integrated cycle by cycle, and with the pump's parking node (`dummy`) saved (scratch run of the deck, 11
minutes on one core). The oscillator's varactors moved under 0.8 fC a cycle. The pump delivered up to 5 fC
a cycle while fdiv was only 8 to 20 ps from its zero, where the code current gives about 0.7 fC. A fit of
the pump's charge per cycle over cycles 4 to 38 gives

    Q = 0.17 fC/ps x (fdiv lag) + 0.18 fC/mV x (dummy - vctrl) + 0.08 fC

and the parking node wandered from -15 to +41 mV about vctrl with the ringing. The follower that holds it
has one 3.4 uA unit in each tail and 2.7 pF on its output, so it restores the node in about 100 ns, and
every change of a switch pair from park to out moves the charge of the switch nodes by 0.18 fC for each
mV of difference. At the ringing's rate that charge is larger than the pump's own and lags it, which is
what sustains the ringing.

Two more 200 ns runs of the same deck confirmed it:

| parking node | dummy - vctrl over the run | phase after 100 ns |
|---|---|---|
| follower of attempt 2b | -15 to +41 mV, growing | rings, 8 to 20 ps |
| follower tails 8 times larger, same load | -15 to +10 mV | rings, 8 to 12 ps |
| held at vctrl by an ideal source (diagnosis only) | 0 | settles at 10.6 to 10.9 ps, no ringing |

The filter's second pole (4 MHz) is not the cause. The step model of the whole loop (`model/step.py`,
injection and pump together, cycle by cycle) settles the same step within about 20 cycles without ringing,
and agrees with the transistor runs that did settle (m64 and m50 at fast_cold) within 11.5 and 9.3 % of
the step.

## Fix

The follower must put the parking node back within a fraction of a reference cycle, so that the next
pulse sees no difference. Its time constant is its load over its transconductance, and the charge it lets
through scales as the switch-node capacitance over (gm T), so a stronger follower with a small load is
needed rather than a larger capacitor. This is attempt 3 of the pump (`pump-offset.md`).

## Result

With attempt 3b of the pump the sign-off run of commit 24d2ffe settled at all six corners: m64 in 16 /
50 / 14 cycles and m50 in 10 / 24 / 10 (typical / slow_hot / fast_cold), and the step model follows
each run within 4 to 9 % of the step (`doc/lock-runs.rst`). m64 at slow_hot, with the weakest injection
(beta 0.116), still overshoots once, to +4.7 and then -6.0 degrees about cycle 45, which the step model
does not show, so it misses the lock rows by 10 cycles. A follower with more current, or one that sees
the switch nodes, is the next step there.

With attempt 4c of the pump (sign-off run of commit fe63551) the runs settled again at all six
corners, m64 in 14 / 54 / 13 cycles and m50 in 10 / 26 / 10. m64 at slow_hot now has a pump offset of
-8.0 ps at its trim and a vctrl drift of 288 kHz over the last 20 cycles, and it still settles too
late for the lock rows. Its slow settling has not been traced to a cause.
