# Injection pair: tail headroom and gate drive

mlc_inj is an NMOS pair (32u each) with its drains on tank_p and tank_n and its sources on a common node, which a switch (32u, gate on pulse_p) connects to a 1:130 mirror of the 20 uA ibias. Between pulses the switch is off and the pair draws nothing. During a pulse the mirror current is drawn out of tank_p.

## Why the pulses swing rail to rail

pulse_p gates the tail switch as well as the pair, so its low level must turn the switch fully off with the switch source near vss. A CML swing that stays above about 0.6 V would leave the switch on and the mirror current would flow through the pair's other side into tank_n all the time. pulse_p and pulse_n therefore swing from vss to vdd, and pulse_n goes low about 20 ps before pulse_p rises and comes back about 40 ps after pulse_p falls (typical), so the two sides never conduct together while the tail is on.

## Headroom

The first pair (24u) and switch (24u) on a 0.5u by 0.26u mirror unit gave a 3.5 mA peak at typical and 2.5 mA at slow_hot where 4 mA was intended. The common source sat at 0.30 V, because the pair needed 0.89 V of gate drive with its source lifted, and that left the mirror at 0.15 V, in triode. Widening the pair and switch to 32u and the mirror unit to 1u (20 uA/um, Vdsat near 0.18 V) raised the DC current with pulse_p held high, still at 1:200, to 3.3 mA at typical, 2.9 mA at slow_hot and 3.6 mA at fast_cold. The ratio was later lowered to 1:130 to hold beta in its window (inj-beta-corners.md).

## Gate drive

With 130 fF on pulse_p, the output inverter (20u/10u) behind a NAND with 6u series devices let pulse_p reach only 0.92 V at slow_hot during a 100 ps pulse, and the burst peaked at 1.87 mA. The NAND devices were doubled (12u) and the inverter raised to 32u/16u, which brings pulse_p to the rail at every corner. The width delay was then shortened to put the current burst back near half an oscillator period.
