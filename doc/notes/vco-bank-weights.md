# Bank weights of mlc_vco

## What failed

The first full tank sweep at typical gave code steps that alternated between about 25 MHz and 45 to 65 MHz in m64 (27.4 MHz from code 0 to 1, 45.6 MHz from 1 to 2, 64.5 MHz from 7 to 8). The least overlap of adjacent codes was 22.8 % in m64 and −4.1 % in m50, against a floor of 30 %. Solving the steps for the weight of each bit gave 1 : 2.66 : 5.8 : 11.8 : 22.6 instead of 1 : 2 : 4 : 8 : 16, so the two lowest bits were far too weak.

## Cause

Each bit's switch nodes were pulled to vss or vdd through rppd resistors scaled inversely with the bit weight (80 kΩ for the unit, 5 kΩ for the MSB), so that every bit loaded the tank alike. The long unit resistor (154 µm) brings about 3 fF of its own capacitance to the switch node, a large part of the 12.5 fF unit cap. That raises the off-state capacitance of the small bits and shrinks their on/off difference, while the large bits hardly notice.

## Fix

The three lowest bits now share one resistor length (38 µm, about 20 kΩ), and the unit and the 2x caps were trimmed (3.08 µm square, and 2.89 x 6.2 µm) with the 4x cap slightly longer (5.78 x 5.95 µm). The bit weights from the small-signal resonance of every code are now within about 3 % of binary and the largest step is 1.17 units, at the MSB. The slightly lower resistance on the LSB nodes costs little Q, because those nodes carry little charge.
