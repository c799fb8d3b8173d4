# Bank code held while the temperature moves

## What failed

The logic picks the bank code once, in a cold start, and keeps it through loss of lock and
realignment. A part that cold-starts at one end of -40 to 125 C and then warms up or cools down must
still find 32 fref inside that code's reach over the pump's range of vctrl (0.2 to 1.0 V). It does
not. The lock benches hold the band of their own search at the ends of the range that their corner
is not at (`presets.held`, run beside the block runs of `benches/lock.py`), on the oscillator with its
loop loads (mlc_bias, the filter, the idle injection pair behind the pulse generator, the dividers
and the four drivers on their lanes). Hand runs of `benches/presets.py --hold` on the circuits of
commit ebe3f40, which are those of this design, gave these margins of the rate inside the held code's
reach, as a share of the rate (negative where it lies beyond):

| corner, search at, held at | m64 | m50 |
|---|---|---|
| typical, 25 C, -40 C | -0.05 % | +0.50 % |
| typical, 25 C, 125 C | +0.03 % | -0.11 % |
| slow_hot, 125 C, -40 C | -0.22 % | +0.08 % |
| fast_cold, -40 C, 125 C | -0.92 % | -0.52 % |

The rows band_held64 and band_held50 take the least margin of each lock bench and stand in
`signoff/pending`.

## Cause

The oscillator's tail comes from the beta multiplier, whose current rises from 15.5 to 27.8 uA between
-40 and 125 C at typical (rppd resistor, +170 ppm/K, against the fall of mobility). The tank's
frequency falls as its tail current rises, about 1.2 % (m64) and 0.9 % (m50) for each doubling. We take
that to be the swing acting on the nonlinear capacitance of the core and the varactor, but the two
were not separated. At typical, code 13 and vctrl 0.6 V, on the loop loads, the tank ran 6.4103 /
6.3798 / 6.3221 GHz at -40 / 25 / 125 C in m64 (-1.38 % over the range) and 5.0102 / 4.9961 /
4.9650 GHz in m50 (-0.90 %). With the tail held near 20 uA by the V/R line instead (a scratch run),
the same runs moved by -0.33 % and -0.14 %. The varactor covers about +-0.7 % about 0.6 V, and the
search leaves up to half a bank step (about 0.29 %) between the code and the rate.

## Attempts

Each attempt changes rs, the beta multiplier's resistor, so that the tail rises less with
temperature, and keeps 19.7 uA at typical. The hold margins recover every time, but the tail at the
outer sign-off corners moves with the resistor's process spread, which the old tail's temperature
slope had hidden (fast_cold is ff at -40 C, slow_hot is ss at 125 C). The lock benches' split runs
then fail their own gates at one of those corners.

1. All of rs in rsil (0.5u x 733u, +3100 ppm/K). The tail holds within 5 % over the range. Hand runs
   of `presets.py --hold`: +0.38 / +0.68 % (m64 / m50, slow_hot, held at -40 C) and +0.56 / +0.47 %
   (fast_cold, held at 125 C); a search at one end of the range and the reach at the other, at
   typical, gave +0.70 / +0.43 % from -40 to 125 C and +0.45 / +0.53 % from 125 to -40 C. fast_cold's
   tail went from 19.0 to 27.2 uA and its differential peak at code 0 and 0.6 V from 1.18 to 1.44 V
   (m64). The split run of loop64 at fast_cold started 5.58 degrees out of lock against the 5 allowed:
   its phase rose by 7.4 degrees over the first 20 cycles, against 5.3 before, so the presets' hold
   point lay further from the transistor loop's. With the fast_cold tail held at 19 uA (rsil 960u,
   which also moves typical) the same run started within 3.91 degrees, so the swing set the gap. A
   whole run at m64 typical gave lock 14, held 71, spur -40.03 dBc and its window within its bound by
   0.010 ps, as before.
2. As 1, with the injection tail on the beta multiplier too, so that beta follows the tail (0.176 to
   0.188 at m64 fast_cold). The split run still started 5.61 degrees out of lock.
3. Half of rs in rsil (rppd 1u x 19u, rsil 0.5u x 362u). fast_cold's tail is 22.5 uA, but the tail rises
   31 % at typical and 30 % at ff over the range, and m64 at fast_cold came out -0.05 %.
4. Three quarters of rs in rsil (rppd 1u x 9.5u, rsil 0.5u x 546u). The tail rises 11 to 14 % over
   the range at each process corner. The sign-off run in `.ci/run` of commit c47fdc7 on a clean
   clone gave every hold margin positive (`doc/lock-runs.rst`): +0.28 / +0.36 / +0.13 % in m64 and
   +0.32 / +0.72 / +0.38 % in m50 (typical / slow_hot / fast_cold). The split run at m64 fast_cold
   started within 4.36 degrees. But slow_hot's tail fell from 23.0 to 17.1 uA, and there the split
   runs' spur windows lay beyond their bounds of rest: 4.78 ps against 1.08 ps in m64, with cycles 1
   to 5 at +19.4 ps (the pump's first pulses), and 2.78 ps against 2.40 ps in m50. Those lock benches stop
   there, so loop64 and loop50 at slow_hot gave no rows.

Two other ways were weighed and not tried. A varactor with about 2.4 times the reach, with the filter
scaled to keep the loop's gain, moves every loop figure at every corner, the typical spur window
that lies within its bound by 0.002 ps among them. Letting the logic step the band while locked
needs a reading of vctrl that no cell gives, and a bank step (about 0.5 %) is about seven times the
injection's lock range, so lock would be lost at every step. The V/R line would flatten the tail too,
but it follows vdd, and by hand its 20 uA into the tail would give the oscillator a pushing of
roughly 90 MHz/V.

## What it waits for

The tail's temperature slope can be taken out, but only by moving the swing at the outer corners,
and the split runs' gates there rest on the presets' hold point and on a spur window that begins at
the pump's enable edge (`settled_spur` and `spur_window_start` in `signoff/pending`). Attempt 4 is
the candidate once those gates read a loop at rest. `lock.py --search-temp` runs the band search and
the pump trim at another temperature and the loop at the corner's own, for a lock run on a held band.
No such run has been made on this design.
