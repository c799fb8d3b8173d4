# Loop filter

mlc_lpf is the passive second-order filter on vctrl. A 20 kOhm rppd resistor runs from vctrl to the zero node, four 8 pF cap_cmim plates (73u x 73u) take the zero node to vdd as C1, and one 2 pF plate (36.5u x 36.5u) takes vctrl to vdd as C2. Both capacitors return to vdd, so supply ripple reaches the varactor in common mode. The resistor's bulk terminal is on vss.

| port | use |
|---|---|
| vctrl | pump output, varactor control and force taps |
| vdd | return of both capacitors |
| vss | rppd bulk |

benches/blocks/lpf.sp drives vctrl with a 1 V ac source at 0.6 V and reads the admittance. Im(Y)/w at 1 kHz gives C1 + C2, and at 100 MHz it gives C2 while Re(Y) gives 1/R.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| R (kOhm) | 20.02 | 22.46 | 17.87 |
| C1 (pF) | 32.05 | 35.26 | 28.84 |
| C2 (pF) | 2.04 | 2.24 | 1.84 |
| zero (kHz) | 248 | 201 | 309 |
| pole (MHz) | 4.14 | 3.36 | 5.14 |

C2 includes about 40 fF of plate edge, the 20 fF wire estimate on vctrl and the resistor's own capacitance to the substrate. The first cut used a 2u x 153u resistor, which came out at 19.76 kOhm because of the head resistance at each end, so the resistor is now 155u long.
