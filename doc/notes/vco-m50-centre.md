# Mode ratio of the tapped coil

## What failed

With the first coil (outer turns 0.51 nH and inner turns 0.36 nH a half) and the tap switch off, code 15 at vctrl 0.6 V ran at 4.52 GHz instead of 5.0 GHz, while m64 sat on 6.40 GHz.

## Cause

The inner turns were sized for the plain inductance ratio (6.4/5.0)² = 1.64 between the modes. With the switch off, the taps still see its off-capacitance in series with the coupling caps (about 0.27 pF across the taps, half of it the bottom plates), which resonates with the inner turns well above 5 GHz and raises their effective inductance by about a quarter at 5 GHz.

## Fix

The inner halves were cut to 0.24 nH with their resistance scaled for the same Q, which puts code 15 at 4.99 GHz and the coil's k (inner share of the total reactance at 6.4 GHz) at 0.30. sizing/resonator.py folds this off-state capacitance into its two-level model and solves k for the mode ratio. Because the same capacitance raises the inner inductance more at the top of the band, the m50 span is a little narrower than the m64 span for the same bank (16.6 % against 18 % in the model), which is why the switch width is chosen on that span.
