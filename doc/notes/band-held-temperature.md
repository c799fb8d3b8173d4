# Bank code held while the temperature moves

## What failed

The logic picks the bank code once, in a cold start, and keeps it through loss of lock and
realignment. A part that cold-starts at one end of -40 to 125 C and then warms up or cools down must
still find 32 fref inside that code's reach over the pump's range of vctrl (0.2 to 1.0 V). It does
not. The lock benches hold each cold start's code at the other ends of the range (`presets.held`, run
beside the block runs of `benches/lock.py`), on the oscillator with its loop loads (mlc_bias, the
filter, the idle injection pair behind the pulse generator, the dividers and the four drivers on
their lanes). The cold starts are the corner's own search and a band search at 0.5 vdd at each end of
the range that the corner is not at. Hand runs of `benches/presets.py --hold` on this design (schematic) gave
these margins of the rate inside the held code's reach, as a share of the rate (negative where it
lies beyond):

| corner, cold start at, held at | m64 | m50 |
|---|---|---|
| typical, 25 C, -40 C | -0.05 % | +0.50 % |
| typical, 25 C, 125 C | +0.03 % | -0.11 % |
| typical, -40 C, 125 C | -0.54 % | -0.11 % |
| typical, 125 C, -40 C | -0.62 % | -0.04 % |
| slow_hot, 125 C, -40 C | -0.22 % | +0.08 % |
| slow_hot, -40 C, 125 C | +0.27 % | +0.09 % |
| fast_cold, -40 C, 125 C | -0.92 % | -0.52 % |
| fast_cold, 125 C, -40 C | -0.84 % | -0.26 % |

The rows band_held64 and band_held50 take the least margin of each lock bench and stand in
`signoff/pending`. The lock run on a held band, `make held-lock MODE=m50` (the whole loop at tt,
1.2 V and 125 C, on the band and pump code of a cold start at 25 C: band 13, code 36), finds 32 fref
beyond the band's reach at 1.0 V and starts vctrl there, -296 ppm from the rate with the presets'
balance. Run to its end with the pump and injection on (a run of the whole loop with inj_dly from
an alignment, a 90 degree step after 30 cycles and 50 cycles after it, made apart from the lock
bench and not repeated here), the loop does not lock: the pump pushes vctrl to 1.11 V, past its
1.0 V working limit, the last 20 cycles run -1145 ppm with the phase up to 179 degrees from its
mean, and in_window is never set. A cold start at -40 C held at 125 C in m64 (band 13, code 26) runs
-3612 ppm at 1.2 V and -4678 ppm at 1.26 V in the same way. The logic keeps the band code through
loss of lock, so only a new start picks the band again.

## Cause

The oscillator's tail comes from the beta multiplier, whose current rose from 15.5 to 27.8 uA between
-40 and 125 C at typical with rppd (+170 ppm/K) against the fall of mobility. The tank's frequency
falls as its tail current rises, about 1.2 % (m64) and 0.9 % (m50) for each doubling. We take that to
be the swing acting on the nonlinear capacitance of the core and the varactor, but the two were not
separated. At typical, code 13 and vctrl 0.6 V, on the loop loads, the tank ran 6.4103 / 6.3798 /
6.3221 GHz at -40 / 25 / 125 C in m64 (-1.38 % over the range) and 5.0102 / 4.9961 / 4.9650 GHz in m50
(-0.90 %). With the tail held near 20 uA by the V/R line instead (a scratch run), the same runs moved
by -0.33 % and -0.14 %. The varactor covers about +-0.7 % about 0.6 V, and the search leaves up to
half a bank step (about 0.29 %) between the code and the rate.

## Attempts

Each attempt changes rs so that the tail rises less with temperature, and keeps 19.7 uA at typical.
The tail at the outer sign-off corners then moves with the resistor's process spread, which the old
tail's temperature slope had hidden (fast_cold is ff at -40 C, slow_hot is ss at 125 C).

1. All of rs in rsil (0.5u x 733u, +3100 ppm/K). The tail held within 5 % over the range and every
   margin measured was +0.38 to +0.70 %. fast_cold's tail went from 19.0 to 27.2 uA and its
   differential peak at code 0 and 0.6 V from 1.18 to 1.44 V (m64). The split run of loop64 at
   fast_cold started 5.58 degrees out of lock against the 5 allowed; with the fast_cold tail held at
   19 uA it started within 3.91 degrees, so the swing set the gap.
2. As 1, with the injection tail on the beta multiplier too (beta 0.176 to 0.188 at m64 fast_cold).
   The split run still started 5.61 degrees out of lock.
3. Half of rs in rsil (rppd 1u x 19u, rsil 0.5u x 362u). m64 at fast_cold came out -0.05 %.
4. Three quarters of rs in rsil (rppd 1u x 9.5u, rsil 0.5u x 546u). The tail rises 11 to 14 % over
   the range at each process corner, and every margin came out positive. But slow_hot's tail fell
   from 23.0 to 17.1 uA, and in `.ci/run` of commit c47fdc7 the split runs there read their spur
   windows (cycles 0 to 20 from the pump's enable edge) 4.78 ps (m64) and 2.78 ps (m50) from rest,
   against bounds of 1.08 and 2.40 ps. Cycles 1 to 5 carried +19.4 ps in m64.

## Attempts at the split runs' windows, on the circuit of attempt 4

With attempt 4 in place, every held margin was positive: in hand runs of the lock benches (schematic) the least
were +0.02 % (m64) and +0.19 % (m50), both at typical, the m64 one from a cold start at -40 C held at
125 C. `make held-lock` (hand runs, schematic, the bench before attempt 6) locked in both modes: m50 in 12 cycles, held 73,
spur -33.9 dBc with its window within its bound of rest; m64 in 15 cycles, held 70, spur -36.9 dBc,
but its window lay 1.75 ps from rest against 1.68 ps, so that run failed the bench's own gate. What
stopped the circuit were the split runs, whose gates judge whether the presets and the window read a
loop at rest.

5. **The window after the pump's first pulses.** The split run's spur window was the transistor run's
   first 20 cycles, from the pump's enable edge. The pump's first pair of cycles carries a charge of
   its own (+3.7 fC in `pump.loop_zero`'s deck at m64 slow_hot, against -0.15 fC a settled pair), and
   the injection then pulls the phase in. The split run held lock for 30 cycles and read its window
   from cycle 10 to 30 (start band still over the first 20). Hand split runs of `benches/lock.py`,
   schematic:

   | mode, corner | dt / bound (ps) | cycles 10 to 20 / 20 to 30 (ps) |
   |---|---|---|
   | m64 slow_hot | -1.73 / 1.17 | -0.82 / -2.64 |
   | m64 fast_cold | +1.45 / 1.31 | +1.01 / +1.88 |
   | m50 typical | -1.52 / 1.72 | -2.49 / -0.55 |
   | m50 slow_hot | -2.58 / 2.51 | -2.70 / -2.45 |
   | m50 fast_cold | +0.05 / 1.53 | +0.22 / -0.12 |

6. **The filter started at rest.** The decks set vctrl with `.ic` and left the filter's inner node to
   follow it. The oscillator's start-up lifts vctrl through the varactor by 1 to 2.5 mV before the
   first reference edge, while C1 holds the inner node, and the presets read the frequency at the
   lifted vctrl: at m64 slow_hot vctrl fell from 667.9 to 665.3 mV over the 30 cycles in lock. As 5,
   with every whole-loop deck starting the inner node at the lifted vctrl of the presets' probe run
   (1.07 mV at m64 slow_hot, 2.40 mV at m64 fast_cold). In `.ci/run` of that code on a clean clone (commit
   6b8745d, not on main; schematic),
   m64 fast_cold came within its bound (+0.50 against 1.22 ps), but m64 slow_hot still lay -1.65 ps
   from rest against 1.11 ps: cycles 10 to 20 carried +0.05 ps and cycles 20 to 30 -3.34 ps, while
   the pump's first pulses (cycles 1 to 10, about 8 fC) relaxed from C2 into C1 and vctrl fell from
   668.6 to 666.3 mV, onto the inner node. m50 slow_hot lay -3.05 ps from rest against 2.42 ps (cycles
   10 to 20 -2.34 ps, 20 to 30 -3.75 ps), further than in attempt 5, so the filter's start was not
   what held those windows off rest. The run was stopped before its verdict, and the decks went back to
   the window from the pump's enable edge and vctrl alone in `.ic`.

7. **The window from cycle 40.** The circuit of attempt 4, the tank bench on mlc_bias, and split runs
   that hold lock for 60 cycles and read spur, power and the window from cycle 40 to 60, four of the
   filter's time constants past the pump's first pulses; the lock run on a held band 40 cycles longer
   (125 cycles, window 105 to 125). Hand runs of `benches/lock.py` (schematic, one ngspice each,
   twelve at once on 8 cores):

   | mode, corner | dt / bound (ps) | band (degrees) | spur (dBc) | cycles 20 to 30 / 30 to 40 / 40 to 60 (ps) | verdict |
   |---|---|---|---|---|---|
   | m64 typical, whole run | +1.036 / 1.040 | | -40.03 | | passes, lock 14, held 71 |
   | m64 slow_hot | +2.74 / 1.21 | 2.3 | -42.15 | -2.64 / +0.60 / +2.74 | fails its window |
   | m64 fast_cold | +1.69 / 1.30 | 5.75 | -37.85 | +1.88 / +1.73 / +1.69 | fails its start band and window |
   | m50 typical | -0.81 / 1.72 | 1.1 | -35.84 | -0.55 / -0.71 / -0.81 | passes |
   | m50 slow_hot | +1.29 / 2.48 | 2.2 | -35.84 | -2.45 / +1.24 / +1.29 | passes |
   | m50 fast_cold | -0.11 / 1.53 | 2.1 | -37.16 | -0.12 / -0.10 / -0.11 | passes |

   The later window reads two m64 loops that are not at rest, each for its own reason. At fast_cold
   the net current is steady from cycle 20 on: the window's lag sits at +5.5 ps against the pump's
   zero of +4.03 ps, and vctrl stays 0.7 mV above the filter's inner node while the inner node rises
   0.43 mV over the 60 cycles. So the presets' hold point lies about 1.5 ps from the transistor
   loop's rest there, and the phase creeps with the loop's slow time constant (hundreds of cycles),
   which over 60 cycles puts the first cycle 5.75 degrees from the mean. At slow_hot the loop rings:
   vctrl rises from its `.ic` of 665.06 mV to 667.9 mV by the third reference cycle (1.5 mV of it
   before the first edge, while the oscillator starts), falls onto the inner node by cycle 30, and
   climbs 1 mV above it again by cycle 57, with the phase swinging from -2.3 to +1.7 degrees and
   back over about 55 cycles. Its amplitude falls to about 0.4 each half swing, so a window clear of
   it would start near cycle 80. The window from the pump's enable edge had let both corners pass
   because the pump's first pulses cancelled the offset after them (+19.4 ps over cycles 1 to 5 at
   m64 slow_hot). The circuit and bench of this attempt are not on main.

   Lock runs on a held band with that code, `lock.py --run whole --search-temp 25` at tt and 125 C
   (hand runs, schematic, 125 cycles), picked band 13, code 36 (m50 at 1.14 / 1.2 / 1.26 V, vctrl
   0.691 / 0.768 / 0.838 V) and band 13 / 12 / 12, code 27 (m64, vctrl 0.844 / 0.665 / 0.751 V),
   every one within the pump's range. m50 locked in 13 / 12 / 11 cycles, held 112 / 113 / 114, with
   its window within its bound (+1.05 / +1.53 / +1.69 ps against 2.44 / 2.37 / 2.59 ps, spur -34.5 /
   -33.9 / -32.5 dBc). m64 locked in 19 / 15 / 14 cycles, held 106 / 110 / 111 (spur -34.1 / -36.9 /
   -35.2 dBc), but only at 1.2 V did its window lie within its bound (+1.58 against 1.67 ps); at 1.14
   and 1.26 V it lay +2.80 against 2.67 ps and +2.69 against 1.82 ps, so those runs fail the bench's
   rest gate even after 125 cycles.

## What it waits for

The tail's temperature slope can be taken out (attempt 4), and the m50 split runs from cycle 40 on
and the m64 whole run at typical read that loop at rest. The m64 split runs at slow_hot and
fast_cold do not, nor do the m64 lock runs on a held band at 1.14 and 1.26 V after 125 cycles: the
presets' hold point misses the transistor loop's rest by about 1.5 ps at fast_cold, and at slow_hot
the start-up's lift of vctrl rings for longer than 60 cycles (attempt 7). Each is a loop started
away from its own rest, not a band beyond reach, so the mend waits for presets that put the
transistor loop at its own rest (`settled_spur` and `spur_window_start` in `signoff/pending`). `lock.py
--search-temp` and `make held-lock` run the lock on a held band.
