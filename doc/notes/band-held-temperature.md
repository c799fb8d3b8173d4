# Bank code held while the temperature moves

## What failed

The logic picks the bank code once, in a cold start, and keeps it through loss of lock and
realignment. A part that cold-starts at one end of -40 to 125 C and then warms up or cools down must
still find 32 fref inside that code's reach over the pump's range of vctrl (0.2 to 1.0 V). It did not.
The lock benches now hold the band of their own search at the other ends of the range (`hold`
stage of `benches/lock.py`, `presets.held`), on the oscillator with its loop loads (mlc_bias, the
filter, the idle injection pair behind the pulse generator, the dividers and the four drivers on their
lanes). Hand runs of `benches/presets.py --hold` on the circuits of commit ebe3f40 gave these margins of the rate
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
were not separated. At typical, code 13 and vctrl 0.6 V, on the loop loads, the tank ran 6.4103 / 6.3798 / 6.3221 GHz at -40 / 25 / 125 C in m64
(-1.38 % over the range) and 5.0102 / 4.9961 / 4.9650 GHz in m50 (-0.90 %). With the tail held near
20 uA by the V/R line instead (a trial, not kept), the same runs moved by -0.33 % and -0.14 %. The
varactor covers about +-0.7 % about 0.6 V, and the search leaves up to half a bank step (about
0.29 %) between the code and the rate, so -1.4 % of drift was far beyond it.

## Fix

Three quarters of the beta multiplier's resistor are now silicided poly: rs is an rppd (1u x 9.5u,
about 2.5 kOhm) in series with an rsil (0.5u x 546u, about 7.4 kOhm, +3100 ppm/K). ib_vco then rises
only 11 to 14 % from -40 to 125 C (operating point of mlc_bias into a 0.7 V node: 19.09 / 19.69 /
21.39 uA at -40 / 25 / 125 C at typical, 14.95 / 15.55 / 17.06 uA at ss and 1.14 V, 24.51 / 25.15 /
27.19 uA at ff and 1.26 V). The typical corner keeps its 19.7 uA. The tank bench now takes every bias
from mlc_bias, as the loop does, rather than ideal 20 uA sources, so its start-up gain is read at the
tail the loop has.

## Attempts

1. All of rs in rsil (0.5u x 733u). The tail holds within 5 % over the range, and hand runs of
   `presets.py --hold` gave +0.38 / +0.68 % (m64 / m50, slow_hot, held at -40 C) and +0.56 / +0.47 %
   (fast_cold, held at 125 C); a band search at one end of the range and the reach at the other, at
   typical, gave +0.70 / +0.43 % from -40 to 125 C and +0.45 / +0.53 % from 125 to -40 C. But the
   resistor's process spread is no longer hidden by the corner's temperature: fast_cold's tail went
   from 19.0 to 27.2 uA, its differential peak at code 0 and 0.6 V from 1.18 to 1.44 V (m64), and the
   split run of `lock.py --mode m64` at fast_cold started 5.58 degrees out of lock against the 5
   allowed. Its phase rose by 7.4 degrees over the first 20 cycles, against 5.3 before, so the
   presets' hold point lay further from the transistor loop's. The same run with the fast_cold tail
   held at 19 uA (rsil 960u, which also moves typical) started within 3.91 degrees, so the swing, not
   the band or the pump, set the gap.
2. As 1, with the injection tail on the beta multiplier too, so that beta follows the tail (0.176 to
   0.188 at m64 fast_cold). The split run still started 5.61 degrees out of lock, so beta was not the
   cause, and the injection went back to the V/R line.
3. Half of rs in rsil (rppd 19u, rsil 362u). fast_cold's tail is 22.5 uA, but the tail rises 31 % at
   typical and 30 % at ff over the range, and m64 at fast_cold held at 125 C came out -0.05 %.
4. Three quarters in rsil, as kept. m64 at fast_cold: +0.12 % held at 125 C, and the split run
   started within 4.37 degrees. Hand runs of `presets.py --hold`: +0.36 % (m64, slow_hot, held at
   -40 C), +0.28 / +0.59 % (m64, typical, held at -40 / 125 C) and +0.66 / +0.31 % (m50, typical).
   These runs had rsil 544u (19.76 uA at typical); 546u sets 19.69 uA.

Two other ways were weighed and not taken. A varactor with about 2.4 times the reach, with the filter
scaled to keep the loop's gain, moves every loop figure. Letting the logic step the band while locked
needs a reading of vctrl that no cell gives, and a bank step (about 0.5 %) is about seven times the
injection's lock range, so lock would be lost at every step. The V/R line would flatten the tail too,
but it follows vdd, and by hand its 20 uA into the tail would give the oscillator a pushing of
roughly 90 MHz/V.

## What is left

The fast_cold margins are the thin ones: +0.12 % of reach at m64, and 0.63 degrees under the split
run's 5 degree band. A tail that is flat over temperature needs the presets to find the hold point
at the larger swing of the fast corner first. The sign-off figures are in `doc/lock-runs.rst`.
