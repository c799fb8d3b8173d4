# Kvco flatness of mlc_vco

Kvco should stay within 8 % between the force taps (0.3 and 0.9 V at typical) so that the trim's secant matches the slope at lock. This is met at the middle of the m64 band and missed elsewhere. The tank bench prints Kvco at the three taps for codes 0, 15 and 31 as central differences over ±0.1 V.

## What failed

The first varactor had four equal slices with their gates on the tank or AC-coupled and biased at 1.0, 0.8 and 0.6 V. At typical, code 15, Kvco at the taps was 87, 113 and 77 MHz/V in m64 (39 % spread) and 53, 54 and 36 MHz/V in m50. The current design, three AC-coupled slices biased at vdd, 2/3 vdd and 1/3 vdd with widths 4.77, 2.1 and 3.21 µm, gives at typical:

| mode | code 0 (MHz/V) | code 15 (MHz/V) | code 31 (MHz/V) | worst spread |
|---|---|---|---|---|
| m64 | 145 / 161 / 132 | 114 / 119 / 115 | 84 / 85 / 101 | 19 % |
| m50 | 98 / 114 / 94 | 75 / 92 / 73 | 63 / 76 / 61 | 24 % |

In m50 the curve bulges in the middle of every code, and in m64 it bulges at code 0 and rises toward 0.9 V at code 31.

## Cause

The large-signal slope of one slice (found by sweeping vctrl from 0 to 1.2 V with only that slice in the tank) peaks near vctrl = 1.0 V in m64 but near 0.7 V in m50, and it is about 0.7 V wide at half height. The small-signal C-V step of the same device sits at 0.77 V. A slice's bias can't exceed vdd, so no slice has its peak above about 1.0 V, and the sum must roll off at the top of the window. In m50 the roll-off already starts at 0.8 V, and at slow_hot the m64 spread grows to 36 % (code 31: 68, 79 and 97 MHz/V). The width of each bell also follows the tank swing, which falls from 1.14 V to 0.85 V differential peak across the m64 band. So weights that flatten code 15 leave a bulge at code 0 and a rise at the top of code 31.

## What was tried

A fit of the measured single-slice bells chose the widths and biases, and took the m64 spread at code 15 from 39 % to 7 %. Biasing slice b from tap_on, so that it sits idle in m50, is predicted to bring the m50 spread to about 9 %, but it lowers m50 Kvco by a fifth and breaks the rule of two bank steps of reach at slow_hot (2.17 steps now). A source follower under one slice would move its step above 1.0 V, at the cost of 10 µA, a gate load on vctrl and the follower's noise and temperature drift. Neither is in the cell.
