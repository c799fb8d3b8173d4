# The pump's zero as the loop has it

The lock bench parks vctrl where the injection balances the pump's zero. That zero came from the pump
bench (`benches/pump.py`), which drives mlc_pfd and mlc_cp from ideal square waves through 200 ohm,
biases the pump with an ideal 20 uA and holds vctrl with a source, and reads the fourth cycle. The
rest runs of the whole transistor loop (`doc/lock-runs.rst`) put the loop's own zero P_loop -0.65 to
+9.4 ps from that bench's. The presets then sat up to 9.4 ps from rest, and the spur windows carried
up to 150 nA of net pump current.

## Cause

We took the bench apart at m64 slow_hot (code 27, vctrl 0.535 V, the largest gap) with scratch decks,
one part of the loop at a time. Figures are the lag of fdiv behind ref_buf at zero net charge.

| deck | zero (ps) |
|---|---|
| the bench as it was, fourth cycle | -8.22 |
| same, twelfth cycle | -7.53 |
| pump on mlc_bias, fourth cycle | -2.11 |
| pump on mlc_bias, 24th cycle | -1.45 |
| ideal bias, ref_buf from mlc_refbuf and fdiv from mlc_tspc16's buffer, each on its loop loads | -3.83 |
| mlc_bias and the loop's edges, fourth cycle | +2.24 |
| mlc_bias and the loop's edges, 16th cycle | +2.58 |
| as above without mlc_pulsegen on ref_buf | -0.28 |
| as above without mlc_tspc2 on ref_buf | +0.88 |

Three things set the gap. mlc_bias gives the pump 16.7 uA at slow_hot (vdd/R with the resistor at its
worst case and 125 C) against the bench's 20 uA, and 32 % more at fast_cold, and the pump's zero
moves with its current. The loop's edges moved the zero by 4.4 ps, and every load on ref_buf counts
(the pulse generator alone by 2.9 ps and mlc_tspc2 by 1.7 ps). mlc_tspc2 toggles on every reference
edge, so ref_buf alternates by 0.2 ps from cycle to cycle and the charge must be read over pairs of
cycles. The pump's own nodes settle slowly after the first pulses, and the zero moves by 0.7 ps
from the fourth cycle to the sixteenth.

The pump's current from mlc_bias also changes the pump gain that the rest runs used to turn net pump
current into lag. With the pump's small-signal current on mlc_bias (91.4 / 78.0 / 107.9 uA at code 27
in m64, 123.3 / 107.1 / 146.3 uA in m50, typical / slow_hot / fast_cold), the rest runs give P_loop
= +0.52 / +1.94 / +3.87 ps in m64 and +1.58 / +9.64 / +2.07 ps in m50, from the same lag and net
current.

## Fix

`pump.loop_zero` runs one PFD and pump as the loop drives and loads them. The pump takes ib_cp from
mlc_bias. ref_buf comes from mlc_refbuf, fed through 50 ohm with 50 ps edges, and drives mlc_pulsegen
at the preset's delay code, mlc_tspc2, mlc_bbpd and mlc_lockdet. fdiv comes from mlc_tspc16's own
output buffer, driven by a ramp with the loop's q4 rise time, and drives the same three detectors.
A two-cycle run first finds the lag that the deck makes of its aim, because the ramp is not the
divider's own edge and moves the lag by up to 7 ps. The 14-cycle run that follows reads the charge
over pairs of cycles, carries the last three pairs on to their geometric limit (0.05 ps at typical
and slow_hot) and takes the zero from the lag and the charge of the settled pair with the pump's
small-signal current from the bench, within 3 % of the deck's own. The bench, with mlc_bias for
every pump, still gives the gain, the code current and the mismatch. The presets, the offset rows
and the timing budget read the zero from `pump.loop_zero`.

The six mode-corners, with the old bench, the new deck in the lock bench at its presets, and the
loop's own zero from the rest runs:

| mode, corner | old bench | `pump.loop_zero` | P_loop | deck less P_loop |
|---|---|---|---|---|
| m64 typical | -2.24 | +0.76 | +0.52 | +0.24 |
| m64 slow_hot | -8.17 | +2.72 | +1.94 | +0.78 |
| m64 fast_cold | +4.09 | +4.16 | +3.87 | +0.29 |
| m50 typical | -0.87 | +1.97 | +1.58 | +0.39 |
| m50 slow_hot | +4.00 | +10.25 | +9.64 | +0.61 |
| m50 fast_cold | +0.96 | +2.23 | +2.07 | +0.16 |

The deck's figures come from the lock benches of `make -j 6 locks` on this code (their block runs,
logs `build/lock_MODE_CORNER.txt`). The gap fell from -0.65 to +9.4 ps to +0.16 to +0.78 ps. It
meets the 0.3 ps aimed at in m64 at typical and fast_cold and in m50 at fast_cold, and misses it at
the other three, always in the same direction.

## The injection's share (tried and taken back)

The presets also need the injection strength beta, which sets the free-running offset that holds the
injection's zero against the pump's. The injection bench ran the oscillator core and the injection
tail from ideal 20 uA sources, and the tail gets 16.7 uA from mlc_bias at slow_hot. On mlc_bias,
beta at m64 slow_hot fell from 0.116 to 0.100, and the split run's lag came from 0.44 to 0.27 ps of
the pump's zero (`doc/notes/spur-window-rest.md`). The oscillator settles later on mlc_bias, so the
pulse fired 14 ns into the run, where beta is 0.6 % above its value at 8 ns. The sign-off run of
commit 55be7f3 then stopped at m64 fast_cold, where the split run started 5.2 degrees out of lock
against the 5 allowed, so the injection bench is back on ideal sources until the presets' lock point
is mended (`doc/notes/spur-window-rest.md`).

## Attempts at the last half picosecond

1. Bias, edges and settling as above. Gap +0.16 to +0.78 ps (+0.32 to +0.66 ps with three pumps a
   deck and the zero from their own slope, in scratch decks).
2. vctrl on mlc_lpf through a 0 V sense source, in place of the held source. A pump off its zero then
   moves vctrl, and its charge per cycle drifts further from zero from cycle to cycle, so that the
   slope of charge against lag grew from 0.077 to 0.13 fC/ps a cycle over 16 cycles. Two pumps 0.5 ps
   apart on either side of the zero put it at +3.0 ps, 0.4 ps further from P_loop than the held deck.
3. The oscillator on mlc_coil with its own bias on the filtered vctrl, as the loop has it. The tank
   runs free against the reference here, so the varactors' ripple on vctrl meets each pump pulse at a
   different phase, and the zero read from each pair of cycles jumped between -5 and +5 ps. In the
   loop that phase is fixed, and a fixed share of the ripple may be the half picosecond left. A deck
   that reproduces it would need the oscillator locked, which is the rest run itself.

The gap stands in signoff/pending (pump_loop_zero). The presets use the new deck's zero, so at the
three mode-corners that miss, the loop starts 0.4 to 0.8 ps from its own rest.
