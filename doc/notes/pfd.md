# mlc_pfd pulse width and gain

The detector is two sg13g2_dfrbp_1 flip-flops with D tied high, clocked by ref_buf and fdiv. A NAND of the two Q outputs, delayed by four inverters, drives RESET_B of both. The outputs do not come from Q directly. Each one is the flip-flop's Q_N through an inverter, gated by the delayed reset in a NAND and buffered by an inverter into the pump.

## Plain flip-flop PFD

The first cut took up and dn from Q and reset through RESET_B alone, with two inverters in the reset path. Its transfer was linear (gain 1.00 through zero) but the shortest up and dn pulses were 439 ps at typical. The kit flip-flop takes about 220 ps from CLK to Q and 280 ps from RESET_B to Q. Both pump currents then flow for that long in every cycle, so each 1 % of up and down mismatch costs about 4.4 ps of static phase offset.

Gating the outputs with the reset signal ends the pulses without waiting for the flip-flops to clear. The flip-flops still get a reset pulse longer than their own reset time, because RESET_B is released only after a Q has fallen.

## Gating attempts

| version | shortest pulse | gain near zero | peak | what was wrong |
|---|---|---|---|---|
| sg13g2_nor2_1 of Q_N and reset | 71 ps | 1.12 | 0.60 vdd | the series PMOS of the NOR rises slowly on the weak Q_N output, so short pulses never reach the rail |
| NAND of Q and reset, reset NAND also on Q | 161 ps | 1.18 | 1.03 vdd | the late Q is loaded by the reset NAND while that NAND switches, so the late pulse starts later than the early one |
| outputs from Q_N, two inverters of delay | 157 ps | 1.12 | 1.03 vdd | the outputs had not settled when they ended, so the end of a short pulse came about 1 ps early |
| outputs from Q_N, four inverters of delay | 208 ps | 1.02 | 1.03 vdd | kept |

Gain here is the change of the up minus dn area (in ps of full-rail pulse) per ps of phase error, taken at plus and minus 1 ps. With two inverters the short pulse ended while its nodes were still tens of mV from the rail. Longer pulses removed that memory, at 1.02 with four inverters and 1.015 with six.

## Result

| corner | shortest pulse | gain near zero | gain at 50 ps | static offset | supply current |
|---|---|---|---|---|---|
| typical | 208 ps | 1.024 | 1.012 | 0.004 ps | 55 uA |
| slow_hot | 294 ps | 1.023 | 1.015 | 0.004 ps | 52 uA |
| fast_cold | 151 ps | 1.025 | 1.009 | 0.003 ps | 60 uA |

The shortest pulse stays well above the 50 to 100 ps that a pump would like, so its up and down currents must match to about 1 % for a static phase offset of 2 ps.

The bench steps at 1 ps at most. With 2 ps, ngspice stops with a time step too small at phase errors of plus and minus 5 ps, where the two source breakpoints fall 5 ps apart.
