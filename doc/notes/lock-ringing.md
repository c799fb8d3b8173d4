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

## Next steps

Build the combined step model (model_step rows), check the ringing against these runs, and then pick
R, C2 and the pump code with it rather than from the tracking loop alone. A smaller pump offset at low
vctrl (the parking-node follower, `pump-offset.md`) would remove most of the typical m64 residual.
