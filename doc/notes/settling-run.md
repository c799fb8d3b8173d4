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
- fdiv is a tanh edge of 30 ps (10 to 90 %) one divider delay after every 32nd rising crossing. The
  divider delay comes from the whole-loop free run. theta's start picks the one of the 32 crossings
  that puts fdiv where it sits in lock less the step.

The deck has no 6.4 GHz node, so it runs at up to 25 ps a step, and 85 cycles take 2.3 to 3.4
processor minutes against about 30 for the same cycles on transistors. A 50 ps step was 30 % faster
but moved the pump's view of fdiv by about 1 ps in a trial deck, so 25 ps was kept.

## Against the whole-transistor runs

The lock bench's whole-transistor run (`make locks`, commit f468476) also runs the settling run from
the same presets and step. Their largest phase gaps are 4.6 to 9.6 degrees over 85 cycles, and lock
agrees within 4 cycles in five of the six cases (`doc/lock-runs.rst`). The settling run shows the m64
slow_hot dip near cycle 45 that the step model misses (53 cycles against 52 on transistors), so that
dip comes from the transistor pump, PFD, filter or bias, not from the oscillator or dividers.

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
