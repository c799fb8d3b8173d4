# Bank code held while the temperature moves

## What failed

The logic picks the bank code once, in a cold start, and keeps it through loss of lock and
realignment. A part that cold-starts at one end of -40 to 125 C and then warms up or cools down must
still find 32 fref inside that code's reach over the pump's range of vctrl (0.2 to 1.0 V). It did not.
The lock benches now hold the band of their own search at the other ends of the range (`hold`
stage of `benches/lock.py`, `presets.held`), on the oscillator with its loop loads (mlc_bias, the
filter, the idle injection pair behind the pulse generator, the dividers and the four drivers on their
lanes). Hand runs of `benches/presets.py --hold` on commit ebe3f40 gave these margins of the rate
inside the held code's reach, as a share of the rate (negative where it lies beyond):

| corner, search at, held at | m64 | m50 |
|---|---|---|
| typical, 25 C, -40 C | -0.05 % | +0.50 % |
| typical, 25 C, 125 C | +0.03 % | -0.11 % |
| slow_hot, 125 C, -40 C | -0.22 % | +0.08 % |
| fast_cold, -40 C, 125 C | -0.92 % | -0.52 % |

## Cause

The oscillator's tail came from the beta multiplier, whose current rose from 15.5 to 27.8 uA between
-40 and 125 C at typical (rppd resistor, +170 ppm/K, against the fall of mobility). The tank's
frequency falls as its tail current rises, about 1.2 % (m64) and 0.9 % (m50) for each doubling. We take
that to be the swing acting on the nonlinear capacitance of the core and the varactor, but the two
were not separated. At typical, code 13 and
vctrl 0.6 V, on the loop loads, the tank ran 6.4103 / 6.3798 / 6.3221 GHz at -40 / 25 / 125 C in m64
(-1.38 % over the range) and 5.0102 / 4.9961 / 4.9650 GHz in m50 (-0.90 %). With the tail held near
20 uA by the V/R line instead (a trial, not kept), the same runs moved by -0.33 % and -0.14 %. The
varactor covers about +-0.7 % about 0.6 V, and the search leaves up to half a bank step (about
0.29 %) between the code and the rate, so -1.4 % of drift was far beyond it.

## Fix

The beta multiplier's resistor is silicided poly (rsil, 0.5u x 733u, +3100 ppm/K), which offsets the
fall of mobility. ib_vco is then 20.75 / 19.70 / 19.79 uA at -40 / 25 / 125 C at typical, 15.99 /
15.36 / 15.63 uA at ss and 1.14 V, and 27.20 / 25.61 / 25.48 uA at ff and 1.26 V (operating point of
mlc_bias into a 0.7 V node). The length sets 19.7 uA at typical, as before, so the typical corner
keeps its currents. The V/R line would have done the same for temperature, but it follows vdd, and
by hand its 20 uA into the tail would have given the oscillator a pushing of roughly 90 MHz/V.

Two other ways were weighed and not taken. A varactor with about 2.4 times the reach, with the filter
scaled to keep the loop's gain, moves every loop figure. Letting the logic step the band while locked
needs a reading of vctrl that no cell gives, and a bank step (about 0.5 %) is about seven times the
injection's lock range, so lock would be lost at every step.

After the fix, the same hand runs give +0.38 (m64) and +0.68 % (m50) at slow_hot from 125 to -40 C,
and +0.56 and +0.47 % at fast_cold from -40 to 125 C (rsil 725u, 1.5 % more current than the kept
733u). A hand run at typical from one end to the other (band search at one end, reach at the other)
gives +0.70 % (m64) and +0.43 % (m50) from -40 to 125 C, and +0.45 % and +0.53 % from 125 to -40 C.
The sign-off figures are in `doc/lock-runs.rst`.

## What moved with it

The tail's spread over the sign-off corners changed sides: slow_hot now has 15.6 uA (22.95 before)
and fast_cold 27.2 uA (19.0 before). Over the whole box of process, supply and temperature the spread
shrank, from 12.5 to 33.8 uA (ss at -40 C to ff at 125 C) to 15.4 to 27.2 uA. At fast_cold the tank's
differential peak at code 0 and 0.6 V rose from 1.18 to 1.44 V (m64) and from 1.13 to 1.34 V (m50),
below the 1.53 V of `vco-swing.md`; ff at 125 C with the old resistor ran 33.8 uA. The tank bench now
takes every bias from mlc_bias as the loop does, rather than ideal 20 uA sources, so its start-up gain
at slow_hot is read at the real 15.6 uA.
