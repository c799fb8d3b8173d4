# Bias

mlc_bias holds two references. A beta multiplier (constant gm) biases the oscillator core through ib_vco, and a vdd/R reference feeds every other block. Each output is a PMOS mirror drain that sources 20 uA into the diode-connected NMOS at the input of the receiving cell.

The beta multiplier runs 10 uA in each branch. Its NMOS pair is 2u/1u against four of those, with an rppd resistor (1u x 38u, about 10 kOhm) under the wide side, and a PMOS mirror of 2 x 2u/1u on top. ib_vco is a 2x copy of the mirror. The start-up path senses ng with a 2u/0.5u NMOS, and while ng is low a weak pull-up (0.15u/20u) turns on a kick transistor that pulls the PMOS gates down.

The vdd/R reference divides vdd by two with eight equal rppd units (1u x 115u, about 30 kOhm each, 5 uA), and a five-transistor amplifier drives the PMOS gate line pv until one more unit carries exactly vdd/2. That gives 20 uA that scale with vdd over R, so the pump unit, the force taps and hence the trimmed loop bandwidth rest on resistor ratios. The amplifier's tail is mirrored from the beta multiplier, and a 1 pF plate from pv to vdd is its dominant pole. en = 0 pulls pg and pv to vdd, ng to vss, opens the divider at its foot and holds the start-up node low, so every output and every branch is off.

| port | use |
|---|---|
| en | 1 on, 0 every output off |
| ib_vco | 20 uA, constant gm, oscillator core |
| ib_inj, ib_qdiv, ib_cp, ib_drv0 to ib_drv3 | 20 uA each, vdd/R |

## Results

benches/blocks/bias.sp ramps vdd from 0 in 1 us with en following it, loads every output with a kit NMOS diode (w=2u l=0.5u), turns en off at 5 us and on again at 7 us, and steps a second copy's supply by 5 % either way. The exponent is d ln I / d ln vdd.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| ib_vco (uA) | 20.0 | 23.3 | 19.4 |
| vdd/R outputs (uA) | 20.3 | 17.1 | 24.0 |
| supply current with all outputs (uA) | 212 | 193 | 241 |
| supply current with en = 0 (nA) | 3.8 | 52 | 1.4 |
| ib_vco at 90 % after the start of the ramp (us) | 0.86 | 0.88 | 0.85 |
| ib_cp at 90 % after the start of the ramp (us) | 0.91 | 0.99 | 0.91 |
| ib_cp at 90 % after en rises (us) | 0.21 | 0.24 | 0.17 |
| vdd exponent of ib_vco | 0.61 | 0.60 | 0.58 |
| vdd exponent of ib_cp | 1.02 | 1.02 | 1.02 |

The vdd/R outputs follow vdd/R across the corners (1.14 V over wcs rppd gives 17.1 uA, 1.26 V over bcs gives 24.0 uA). ib_vco moves 6 % for 10 % of supply. Longer devices in the multiplier did not help (2u lengths raised the exponent to 1.03), so a cascoded multiplier is the next step if the oscillator's pushing asks for it.

## Start-up leak

The first start-up sense device was 1u/0.13u against a 0.15u/10u pull-up. With ng at 0.41 V it sits below its 0.46 V threshold, so the start-up node settled at 0.24 V instead of ground and the kick transistor kept leaking into pg. A 2u/0.5u sense device (threshold near 0.29 V) and a 20u pull-up bring the node to 1.8 mV. We also trimmed rs from 40u to 38u, which moved ib_vco from 18.7 to 20.0 uA.

## Reading the currents

The output currents ring from one time point to the next under the trapezoidal method (19.7 and 20.4 uA on alternate points around a 20.0 uA mean). The bench therefore reads every current as an average over a window rather than at one instant.
