# Quadrature divider

mlc_qdiv divides the tank clock by two in two rppd-loaded CML latches in a ring. The master latch tracks while tank_p is high and drives I, the slave tracks while tank_n is high and drives Q, so Q lags I by a quarter of the output period. The tank sits at vdd, which is too high for a clock pair under the latches, so each side of the tank is coupled to the clock gates through a 96 fF cap_cmim and biased through 10 kOhm at vb. The clock devices have no tail source. They mirror vb, which a 0.46u/0.13u diode sets from a 1:1 copy of the 20 uA ibias, so each 12u clock device carries about 26 times that current (0.53 mA at rest). A 150 fF cap_cmim holds vb against clock ripple. The loads are 4u/2u rppd (about 540 Ohm).

Q carries a copy of the mlc_cml2cmos input stage (pair, tail resistor, mirror and first inverter), so both outputs see the same load. Its inputs are crossed against the converter's (q_n on the diode side), as explained below. Any change to the converter's input stage must be copied into the dummy.

| port | direction | notes |
|---|---|---|
| tank_p, tank_n | in | tank nodes, vdd mean, about 0.3 to 0.5 V a side |
| i_p, i_n | out | I clock to two drivers and the converter |
| q_p, q_n | out | Q clock to two drivers and the dummy |
| ibias | in | 20 uA into a diode-connected NMOS |

## Results

benches/blocks/qdiv.sp drives the tank ports with a differential sine of 0.35 V a side at vdd through 100 Ohm a side. I and Q each drive two mlc_driver cells whose outputs carry mlc_lanes, and I also drives mlc_cml2cmos with 8 fF standing in for the first TSPC stage. Figures are taken over 12 output cycles after 13 cycles of settling. Swing is half the peak-to-peak differential voltage, the quadrature error is the I-to-Q spacing at the differential crossings less 90 degrees (mean of rising and falling), and the current is the divider's own vdd current including the dummy and the 20 uA ibias. The clock input is the fundamental admittance of one tank port, read as a capacitance and a parallel resistance to ground.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| swing at 6.4 GHz in (V) | 0.534 | 0.353 | 0.614 |
| swing at 5.0 GHz in (V) | 0.638 | 0.508 | 0.698 |
| output high / low at 6.4 GHz (V) | 1.107 / 0.551 | 1.005 / 0.637 | 1.179 / 0.536 |
| output mean at 6.4 GHz (V) | 0.838 | 0.823 | 0.872 |
| quadrature error, 6.4 / 5.0 GHz (deg) | -0.03 / -0.01 | -0.03 / -0.02 | -0.02 / -0.01 |
| duty I / Q at 6.4 GHz (%) | 50.10 / 50.09 | 50.00 / 50.05 | 50.10 / 50.08 |
| duty I / Q at 5.0 GHz (%) | 50.08 / 50.07 | 50.09 / 50.08 | 50.06 / 50.07 |
| at the first driver pair's outputs, 6.4 GHz: quadrature error (deg), duty I / Q (%) | -0.05, 50.24 / 49.99 | -0.03, 50.09 / 50.04 | -0.02, 50.24 / 49.94 |
| supply current, 6.4 / 5.0 GHz (mA) | 2.86 / 2.98 | 2.27 / 2.39 | 3.39 / 3.48 |
| clock input a side at 6.4 GHz | 34 fF, 19 kOhm | 34 fF, 13 kOhm | 34 fF, 22 kOhm |
| driver pre-driver tail, lowest (V) | 0.28 | 0.24 | 0.33 |

At typical the current moves to 2.78 mA and 3.04 mA when the tank swing is 0.3 V or 0.5 V a side instead of 0.35 V, and the swing goes to 0.50 V and 0.60 V. The swing at slow_hot with a 6.4 GHz clock is below the 0.4 V the drivers were designed for, and the current at fast_cold is above 3.0 mA.

## Clock ripple pulled the bias down

In the first transient vb had no capacitor. The clock reaches it through the two 10 kOhm bias resistors and the clock devices' gate capacitance, and vb sank from 0.74 V to about 0.45 V within 8 ns. The tails then carried under 0.5 mA and the ring did not divide. A 150 fF cap_cmim on vb fixed it.

## Tail source starved at slow_hot

The first cut had the usual stack of a tail source (140u/0.26u at 70 times the 20 uA), the clock pair and the latch pairs, with vb from a weak diode about 0.15 V above the clock devices' gate voltage. With four real drivers it gave 0.45 V at typical for 2.62 mA, but at slow_hot with a 6.4 GHz clock it gave only 0.24 V at 2.29 mA. The outputs reached only 0.94 V on the high side, because the latches no longer switched fully. The data pairs' sources then sat about 0.2 V above vss, the tail node fell to 0.10 V and the tail left saturation, so the current dropped and the swing with it. A wider data pair (20u) raised the swing to 0.31 V, and with that pair a tail of the same ratio at L 0.5u gave 0.30 V. A 200u tail gave 0.38 V, but only because its ratio was 100, which would draw far too much at typical. We removed the tail source and let the clock devices mirror vb. At the same mean current the latches are faster, and the slow_hot swing rose to 0.35 V. The cost is a wider current spread over the corners (2.27 to 3.39 mA against 2.29 to 2.89 mA), most likely because the clock devices run at a lower drain voltage than the diode and their mean current depends a little on the clock swing.

## Dummy polarity

With the dummy connected straight (q_p on the diode side, like i_p in the converter), the I-to-Q spacing was 0.46 degree short on rising crossings and 0.43 degree long on falling ones, and the duty cycles were 49.88 % for I and 50.12 % for Q. Without the converter and the dummy both duty cycles were 50.00 %, so the cause is the converter's unequal load on its two inputs (only the output side of its mirror swings). With the dummy crossed, both spacings are within 0.03 degree and both duty cycles are 50.1 %. The four edges are then spaced 90, 90.4, 90 and 89.6 degrees. Only a converter input that loads i_p and i_n equally would remove that last 0.4 degree. A symmetrical three-mirror input stage did so, but it drew 0.44 mW and gave 58 to 62 % duty at ck_cmos, so we kept the mirror stage.
