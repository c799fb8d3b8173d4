# Tank swing of mlc_vco

## What failed

With one 4.0 mA tail in both modes the tank swung ±0.53 V a side in m64 but ±0.72 to ±0.77 V a side in m50 (1.53 V differential peak at code 0), so tank_p reached 2.0 V. That is well past the ±0.3 to 0.5 V the divider and the injection pair are designed for, and it puts about 1.5 V across the gate oxide of the cross-coupled pair.

## Cause

The core runs in its voltage-limited region, where the swing follows the tank's parallel resistance. The m50 tank has the larger inductance (about 2.3 nH against 1.45 nH) at nearly the same Q, so its Rp is about 1.3 times that of m64.

## Fix

The tail is split into two legs (m 104 and m 52 of a 100 µA diode that is lifted from the 20 µA input). The second leg's gate is passed from the diode by an NMOS that tap_on turns on, and pulled to vss by one that tap_off turns on, so the tail is 3.6 mA in m64 and 2.4 mA in m50. At typical, code 15 and vctrl 0.6 V, m64 swings 0.99 V differential peak (tank_p between 0.69 and 1.69 V) and m50 1.01 V. The swing still falls from 1.14 V at code 0 to 0.85 V at code 31 in m64, because Rp follows the frequency. The block draws 3.95 to 3.98 mA in m64 and 2.74 to 2.75 mA in m50, and the start-up gain at typical stays at 2.1 or more in m64 and 2.5 or more in m50.
