# Settling run with a behavioural oscillator and dividers

A whole-transistor lock run with its presets takes 45 to 55 processor minutes a corner, so sign-off
uses the specification's two runs everywhere but m64 at typical. The settling run
(`benches/settling.py`) keeps the reference buffer, pulse generator, logic divider, PFD, arbiter, lock
detector, pump, filter and bias on transistors, and replaces the oscillator and the dividers by their
fitted behaviour:

- The oscillator is its excess phase theta against 32 fref, on a 1 F node, driven by the frequency
  against vctrl that the presets' loaded-oscillator runs give, shifted to the whole-loop free run's
  frequency at the preset.
- Each injection pulse moves theta by the injection bench's transfer curve (a five-harmonic Fourier
  fit) at the phase where the pulse centre lands. The pulse centres come from the loop's own pulse
  delay at the preset code, the phase is held from just before each pulse, and the kick is a
  unit-area triangle half an oscillator period wide.
- The divider's last stage (q4) is a tanh edge with the rise time the whole-loop free run gives it
  (112 ps, 10 to 90 %, at m64 typical), a fixed delay after every 32nd rising crossing, and the
  divider's own output buffer, read from mlc_tspc16, drives fdiv from it. Four cycles of the same deck
  first give the buffer's delay on that edge, and q4's delay is set so that fdiv follows the crossing
  by the whole loop's divider delay. theta's start picks the one of the 32 crossings that puts fdiv
  where it sits in lock less the step.
- The pulse generator drives mlc_inj, whose drains sit on a tank held at vdd.

The deck has no 6.4 GHz node, so it runs at up to 25 ps a step, and 85 cycles take about 3
processor minutes against about 30 for the same cycles on transistors. A 50 ps step was 30 % faster
but moved the pump's view of fdiv by about 1 ps in a trial deck, so 25 ps was kept.

## Against the whole-transistor runs

The lock bench's whole-transistor run (`make locks`, commit f468476) also runs the settling run from
the same presets and step. Their largest phase gaps are 4.6 to 9.6 degrees over 85 cycles, and lock
agrees within 4 cycles in five of the six cases (`doc/lock-runs.rst`). The settling run showed the m64
slow_hot dip near cycle 45 that the step model misses (53 cycles against 52 on transistors). Both
runs then started the pump with a kick, and with a clean start the whole-transistor run locks in 21
cycles (`pump-start.md`).

The one large disagreement is m50 at slow_hot, 42 cycles in the settling run against 24 on
transistors, with a gap of 7.8 degrees. Its cause was not traced. The injection bench's transfer curve
is taken with an ideal 20 uA tail and a 20 fF ref_buf load, while the loop's injection tail comes from
mlc_bias, which is one candidate.

## Started in lock

The transistor run of the split starts the whole loop at the phase where the settling run ended. The
first version started it where the step model settles, and at m64 typical the run drifted 25 degrees
in its first 15 cycles. Most of that was the pulse delay (`doc/notes/loop-presets.md`). With the
loop's own delays the model's phase still left 6.8 degrees (in_lock_band_deg), and with the settling
run's last phase 2.2 degrees (hand runs in /work/runs/lock/m64_typical_split and
m64_typical_split2).

## Net pump current against the whole loop

The locked loop's time constant is 400 to 900 reference cycles, so the phase of an 85-cycle run can't
show where the loop rests, but its net pump current can. Both runs now save the filter's inner node,
and the lock bench reads the current from the filter's charge, C1 dv(zero) + (C2 + loads) dv(vctrl),
between points a quarter period before reference edges. The deck with fdiv from an ideal source
carried about -218 nA over cycles 40 to 85 at m64 typical, where the whole-transistor run from the same
presets and step carries -25 nA. Its pump rested about 11 ps from the loop's.

The pump's zero as each run has it is P = mean lag - I_net / (g Icp fref). Each trial below is the m64
typical deck over cycles 40 to 85, started from the presets of the whole-transistor run of
`make lock` (folder `build/runs/loop64/typical`, clean pump start) and set beside it. That run gives
-25.1 nA at a lag of -0.78 ps, so P = +0.64 ps. Processor minutes are those of the settling deck alone.
Hand runs in /work/runs/trials; they read each corner's presets and block figures from a pickle that
`benches/lock.py` then wrote beside its run, which no committed code read and which has since gone.

| trial | I_net (nA) | lag (ps) | P (ps) | minutes |
|---|---|---|---|---|
| fdiv from the ideal source, 30 ps edge (the old deck) | -217.7 | -0.80 | +11.4 | 2.5 |
| 1: mlc_tspc16's output buffer driven by a 30 ps q4 edge, 25 ps buffer delay assumed | +745.6 | +41.8 | -0.1 | 2.6 |
| 1: the same with the buffer's measured 80 ps | -156.1 | -3.70 | +5.1 | 2.7 |
| 2: q4 with the loop's own rise time (112 ps) and delay, and 4.5 ps more to meet the loop's divider delay | -114.0 | -2.46 | +4.0 | 2.8 |
| 3: as 2, with mlc_inj on the pulse generator | -86.0 | -2.82 | +2.0 | 2.9 |
| 3: as 3, two calibration cycles setting q4's delay | -66.5 | -1.63 | +2.1 | 2.9 |
| 3: as 3, four calibration cycles setting q4's delay (the deck now) | -74.6 | -1.97 | +2.2 | 3.1 |
| 4: as 3 at a 3.125 ps step | -81.4 | -3.32 | +1.3 | 12.8 |

Trial 1 at a wrong lag shows that P moves with the lag by far more than the pump bench's curve, so
trials 2 and 3 keep the lag within 2 ps of the loop's. The fdiv edge into the PFD sets most of the gap:
the ideal source's edge and an ideal 30 ps q4 edge into the buffer leave P 5 to 11 ps off. mlc_inj
as the pulse generator's load moves P by 2 ps more. At a 3.125 ps step P comes 0.8 ps nearer again, but
the deck then costs 4.4 times as much, about 50 more processor minutes in sign-off.

At m64 slow_hot the deck now carries -135.2 nA at a lag of -5.50 ps over cycles 40 to 85 (P = +1.76
ps), against -76.4 nA at -2.51 ps in the whole-transistor run (P = +1.60 ps), and the old deck carried
-351 nA (P = +19.4 ps). There the pumps agree within 0.2 ps, and the gap is the lag: the deck's
injection holds the phase 3 ps away from the loop's. The deck takes its transfer curve from the
injection bench, whose tail is an ideal 20 uA and not mlc_bias, and beta in the loop is lower at
slow_hot (about 0.10 against 0.116).

So the deck carries the loop's net pump current within 50 nA at m64 typical and 59 nA at slow_hot,
against the 20 nA aimed at. What is left at typical is about 1.6 ps of pump zero, of which the step
takes half, and about 1.2 ps of lag, of which the calibration leaves 0.8 ps in
fdiv's delay. At slow_hot it is the injection's hold. Run on for 6 us at m64 typical the deck comes to
rest near its own pump zero, +1.5 ps, a ps from the loop's (`doc/lock-runs.rst`). The row stands in
`signoff/pending` (settling_pump_current).

At m50 slow_hot, in the split run of the lock bench (hand run, `build/runs/loop50/slow_hot`), the
mended deck carries -99.8 nA at a lag of +5.53 ps over cycles 40 to 85, a pump zero of +10.5 ps against
the rest run's +9.6 ps, and locks in 14 cycles, where the old deck took 42 and the whole-transistor run
of commit f468476 took 24.
At m64 fast_cold (split run, `build/runs/loop64/fast_cold`) it carries +38.9 nA at +5.35 ps, a pump
zero of +3.1 ps against the rest run's +3.4 ps.
