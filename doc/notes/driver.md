# Output driver

mlc_driver is two CML stages in a row. A pre-driver (12u pair, 0.45 mA into 760 ohm) takes the divider's output and hands a 0.34 V swing at about vdd - 0.18 V to the output pair (24u, 1.8 mA into 200 ohm rppd loads), which drives the lane clock spine. Both tails are mirrored from the 20 uA ibias through one diode. Every bench loads each driver output pair with mlc_lanes (models/lanes.sp), our estimate of four lanes. Each lane has two samplers whose clock pairs are 4u/0.13u devices with their drains at vdd, which stands in for the track and latch pairs above them, and the eight samplers share one tail of eight 220 uA units. The lanes hang off 300 um of wire per side, modelled as four 75 um pi sections (7.7 ohm and 15 fF each), with one lane at each tap. The whole load is about 126 fF a side at 3.2 GHz. The lanes have their own supply pins, so their current stays out of the driver's figures.

## Results

benches/blocks/driver.sp drives the driver from a stand-in of the divider's output stage (400 ohm loads on a 1.25 mA tail, about 0.49 V differential amplitude at vdd - 0.3 V) that also carries a second loaded driver and the converter input, as in the block. Amplitudes are half the differential peak-to-peak value at the far end of the wire. Edges are 20 to 80 % of the far-end differential swing, delay runs from the input's differential crossing to the far end's, and the current is the driver's own vdd current without the 20 uA ibias.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| far-end amplitude at 3.2 GHz (mV) | 347 | 338 | 348 |
| far-end amplitude at 2.5 GHz (mV) | 372 | 370 | 368 |
| rise / fall at 3.2 GHz (ps) | 66 / 66 | 68 / 68 | 64 / 64 |
| rise / fall at 2.5 GHz (ps) | 72 / 72 | 75 / 75 | 69 / 68 |
| duty at 3.2 and 2.5 GHz (%) | 50.0 | 50.0 | 50.0 |
| delay at 3.2 GHz (ps) | 63 | 67 | 60 |
| supply current at 3.2 GHz (mA) | 2.24 | 2.12 | 2.42 |
| supply current at 2.5 GHz (mA) | 2.27 | 2.14 | 2.45 |
| input capacitance a side (fF) | 26 | 24 | 28 |
| pre-driver tail, vds - vdsat (mV) | 159 | 70 | 246 |
| output tail, vds - vdsat (mV) | 203 | 99 | 297 |

The input capacitance is read from an ac run with the inputs driven differentially at 3.2 GHz, so it includes the Miller part and the 5 fF wire estimate. With the divider's swing cut to 0.39 V amplitude, the far end still reaches 333 mV at typical and 320 mV at slow_hot at 3.2 GHz. Below that the output pair no longer switches fully. At slow_hot the driver needs about 0.31 V of input amplitude for 0.3 V at the far end, and 0.25 V in gives 259 mV out. The edges are set by the load rather than by the driver. The 200 ohm loads against the lanes' 126 fF and the driver's own drains give a time constant near 30 ps, which alone costs about 45 ps of 20 to 80 % rise.

## Single stage loaded the divider with 120 fF

The first cut was one NMOS pair with its 200 ohm loads. With the input common mode at vdd - 0.3 V (0.9 V at typical), a pair carrying 1.15 mA a side must run near 18 uA/um to leave about 0.3 V for its tail, so it was 64u wide. Its overlap capacitance is multiplied by the stage gain, and the input measured 122 fF a side at 2.5 GHz. The divider drives two drivers on each output, so it would have seen about 250 fF on 400 ohm loads. We put a small pre-driver in front. Its output sits about 0.2 V higher than the divider's, which lets the output pair shrink to 24u. The input dropped to 26 fF a side and the far end still gets 347 mV.

## Pre-driver tail out of saturation at slow_hot

With an 8u pre-driver pair and 2u mirror units, the pre-driver tail had 0.3 mV between vds and vdsat at slow_hot, where the input common mode falls to 0.84 V. We widened the pair to 12u, which raises its source, and doubled the mirror unit to 4u, which lowers vdsat by running the mirror at 5 uA/um. The margin is now 70 mV at slow_hot, and the input capacitance rose from 19 to 26 fF.

## Supply current over budget at fast_cold

The tails sit near 0.3 V while the diode sits at 0.4 V, so at L 0.26 um they read 7 to 10 % under their ratio at typical. At fast_cold the higher supply lifts the tails to the diode's level and the ratio holds. With 28 and 108 units the driver drew 2.47 mA at typical and 2.68 mA at fast_cold. We cut the units to 25 and 95, which gives 2.24 mA at typical and 2.42 to 2.45 mA at fast_cold. The current also depends on how long the tail spends near the crossing, so slower input edges than the stand-in's raise it by a few percent. These figures assume exactly 20 uA at ibias, and the driver's current follows mlc_bias over the corners.
