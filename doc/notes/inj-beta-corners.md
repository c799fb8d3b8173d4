# Injection strength over corners and modes

The injection strength beta is the first harmonic of the per-pulse phase transfer, which benches/injection.py measures at 24 phase errors with the real oscillator, coil, refbuf, pulse generator and pair. For a given tank it follows the fundamental of the current burst, roughly I·(T/π)·sin(πw/T) for a burst of current I and width w in an oscillator period T.

## Spread

Two things widen the spread. The tank takes a given burst less well at slow_hot than at fast_cold, by a factor of 1.34 in m64 (beta over the burst fundamental, from the runs below). The burst itself is weaker at slow_hot, where the stack of pair, switch and mirror runs short of headroom and the peak is 2.5 mA against 4.4 mA at fast_cold for the same mirror ratio. Together they give beta a spread of about 1.6 from slow_hot to fast_cold in each mode.

## Mode ratio

For the same tail current, m50 gets about 1.25 times the beta of m64, because its period is longer and the burst is wider. With a spread of 1.6 in each mode, the window of 0.1 to 0.25 leaves little room. The first run with a 1:200 mirror and a 100 ps m50 burst gave these values.

| corner | beta64 | beta50 |
|---|---|---|
| typical | 0.221 | 0.290 |
| slow_hot | 0.144 | 0.174 |
| fast_cold | 0.257 | 0.346 |

The width_sel low burst was cut to 86 ps at typical and the mirror to 1:148. beta50 then read 0.255 at fast_cold, still over the limit, with beta64 at 0.140 to 0.220. The mirror is now 1:130, which gives the values below (inj_dly 64).

| corner | beta64 | beta50 | lock range m64 (MHz) | lock range m50 (MHz) |
|---|---|---|---|---|
| typical | 0.185 | 0.224 | 5.89 | 5.57 |
| slow_hot | 0.131 | 0.164 | 4.16 | 4.08 |
| fast_cold | 0.203 | 0.233 | 6.45 | 5.79 |

beta50 at fast_cold keeps 7 % from the limit and beta64 at slow_hot 31 %. These figures were taken with the oscillator of the day, and a change to its swing moves beta in inverse proportion, so the injection bench must be rerun after every oscillator change.

A burst held nearer the mirror current at slow_hot, with more headroom in the stack, would narrow the spread and let both modes sit nearer the middle of the window.
