# Tank bench loads

The tank bench used to load the tank with stand-ins (two 8u/0.13u clock pairs on 1.5 mA tails and an
idle 10u/0.13u injection drain a side). It now carries the cells that hang on the tank in the loop:
mlc_inj with its pulses held at their idle levels (pulse_p low, pulse_n high, as mlc_pulsegen holds them
between pulses) and a 20 uA tail bias, mlc_qdiv with its dummy converter input, mlc_cml2cmos on I, and
the four mlc_driver cells on I and Q, each into its mlc_lanes load. The bench lists these cells in its
`* cells:` line (mlc_vco mlc_inj mlc_qdiv mlc_cml2cmos mlc_driver), and the sign-off configuration must
give the tank bench the same list, or the deck stops on an unknown subcircuit.

The real loads pull the oscillator down by about 1 % (code 15, m64, vctrl at mid-range: 6.405 GHz with the
stand-ins, 6.338 GHz with the cells), so the range moves down and the share above 6.4 GHz shrinks. Every
row still holds at the three corners. Figures are from the schematic, `python3 benches/tank.py` with
MLC_JOBS=2.

| figure | limit | typical before | typical after | slow_hot after | fast_cold after |
|---|---|---|---|---|---|
| tune64 below / above | at least 5 % | 9.1 / 10.1 % | 9.9 / 8.8 % | 13.4 / 6.1 % | 6.6 / 11.1 % |
| tune50 below / above | at least 5 % | 8.6 / 9.7 % | 9.3 / 8.5 % | 12.2 / 6.1 % | 6.5 / 10.7 % |
| overlap64 / overlap50 | at least 30 % | 140 / 138 % | 143 / 140 % | 112 / 118 % | 169 / 160 % |
| startup64 gain | over 1 | 2.11 | 2.06 | 1.51 | 2.55 |
| startup50 gain | | 2.49 | 2.44 | 1.91 | 2.94 |

The tightest figure is now tune64 above at slow_hot, 6.1 % against 7.4 % with the stand-ins. The
"before" column is the stand-in bench at the last committed state.

A sweep deck takes 16.7 s with the cells against 6.6 s with the stand-ins (m64, code 15), because the
divider and the drivers switch at 3.2 GHz. The whole bench took 6 min 42 s of wall time at typical
6 min 2 s at slow_hot and 6 min 38 s at fast_cold with MLC_JOBS=2, so the drivers and lanes are kept in full.
