# Reference buffer delay

mlc_refbuf is a six-transistor Schmitt trigger followed by one inverter. Its thresholds are 0.71 V rising and 0.48 V falling at typical.

The first cut (stack devices 1u and 2u, output inverter 1.5u/3u) took 136 ps from ref_in to ref_buf into 20 fF plus the pulse generator's input, and 64 ps of that was the Schmitt stage alone. The delay of this stage moves with the supply and adds to the CMOS part of the injection path, so the stack was widened to 4u and 8u and the output inverter to 4u/8u. The rising delay is now 87 ps at typical (118 ps at slow_hot, 69 ps at fast_cold), with 28 ps edges and 32 uW at 200 MHz. Going further to 6u and 12u gained little, because the series stack and the input's own 50 ps edge set most of what is left.
