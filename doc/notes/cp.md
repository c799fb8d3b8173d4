# Charge pump

mlc_cp is a current-steering pump. A PMOS source array and an NMOS sink array, each binary-weighted in units of 3.37 uA (1, 2, 4, 8, 16 and 32 units for icp0 to icp5), feed steering switches on their drains. Each switch has its own short fixed-gate cascode, one into vctrl and one into a parking node that a unity-gain follower holds at vctrl, so the sources never stop and no node swings between vctrl and the parking node (attempt 4c in doc/notes/pump-offset.md; earlier attempts had one cascode a side with the switches behind it). The 20 uA ibias enters a cascoded diode of six units. A replica of four units, with its own cascodes and one finger of each steering switch, runs at all times, and an amplifier drives the PMOS gate line pbias until the replica's middle node sits at vctrl. The up and down currents are therefore equal at whatever voltage vctrl has. The amplifier and the follower each have an NMOS and a PMOS input pair feeding one PMOS mirror, so they work from 0.2 to 1.0 V.

Each side makes a complementary pair from its input with cross-coupled NANDs (u_on and u_off, d_on and d_off), which are both high for one gate delay at each edge, so each switch pair turns its new switch on before the old one off. The up side drives its PMOS gates through one inverter each, the down side its NMOS gates through two. The last pull-down on nd_out is 1.4u against 2u on nd_park, which holds the down pulse about 3 ps longer and centres the offset between codes 20 and 48 at typical. cp_en enters the first NAND and the NAND3 of each side, so cp_en = 0 holds both sides parked, no current reaches vctrl, and the sources keep running so the loop restarts without a bias transient. The force ladder is four 10 kOhm rppd segments between an 80 ohm PMOS switch at vdd and an 80 ohm NMOS switch at vss, which are on only while vforce is not 00. Transmission gates connect vctrl to the 0.25, 0.5 or 0.75 vdd tap.

| port | use |
|---|---|
| up, dn | from the PFD, active high, about 10 fF each |
| icp5 to icp0 | current code, 3.37 uA a step |
| cp_en | 1 runs the pump, 0 parks both sides |
| vforce1, vforce0 | 00 loop, 01 0.25 vdd, 10 0.5 vdd, 11 0.75 vdd |
| vctrl | output to the filter and the varactor |
| ibias | 20 uA from mlc_bias |

## Results

The table below is of the previous drivers with cross-coupled pairs across the switch gates. The current, force and supply rows come from the bias and array section, which did not change. The NMOS switch fingers have since gone from 1.5u to 1u, and only the typical column was rerun with them (see below the table). The offset and gain of the present drivers with the present detector are in doc/notes/pump-offset.md (attempt 2b).


benches/blocks/cp.sp runs the pump with an ideal 20 uA bias. The up and dn inputs come from a model of the PFD built from kit cells (a nand2 and four inverters in the reset path, a nand2 and an inv_2 at each output), so the shortest pulses are near 200 ps and follow the corner. Currents are read with vctrl held by a source and one input held high. The static phase offset is the lag of fb behind ref at which the net charge in a 5 ns cycle is zero, at code 32, found between lags of -3, 0 and +3 ps. The pump gain is the slope of that charge against the lag. A second, frozen pump drives mlc_lpf and an estimate of the varactor (eight w=2u l=0.5u rfmode slices) for the force taps, their settling to 1 mV and the hold.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| code 24, up / dn at 0.6 V (uA) | 81.4 / 81.6 | 82.4 / 82.8 | 81.4 / 81.6 |
| code 32, up / dn at 0.6 V (uA) | 107.8 / 107.8 | 108.5 / 108.8 | 107.8 / 107.8 |
| code 63, up / dn at 0.6 V (uA) | 205.3 / 205.9 | 193.2 / 201.1 | 207.1 / 207.0 |
| code 32, up at 0.2 V and 1.0 V (uA) | 104.2 and 107.7 | 100.1 and 92.8 | 104.8 and 108.0 |
| code 32, spread from 0.3 to 0.9 V (%) | 1.0 | 1.8 | 1.1 |
| worst mismatch from 0.2 to 1.0 V, codes 24 / 32 / 63 (%) | 3.1 / 0.19 / 22 | 8.7 / 16 / 57 | 0.21 / 0.02 / 3.2 |
| worst mismatch from 0.3 to 0.9 V, codes 24 / 32 / 63 (%) | 0.35 / 0.03 / 6.6 | 5.5 / 0.54 / 28 | within the row above |
| static phase offset at 0.6 V (ps) | -0.13 | 3.9 | -9.4 |
| static phase offset at 0.4 V and 0.8 V (ps) | 1.1 and -2.2 | 2.8 and 0.8 | -9.5 and -27 |
| pump gain near zero lag (uA) | 605 | 555 | 596 |
| force taps (fraction of vdd) | 0.2513, 0.4999, 0.7483 | 0.2517, 0.5004, 0.7478 | 0.2513, 0.5001, 0.7488 |
| settling to 1 mV of a tap (us) | 4.3 to 5.4 | 5.2 to 6.5 | 3.4 to 4.2 |
| frozen drift over 1 us with busy inputs (uV) | 3 | 15 | 10 |
| ladder current while forcing (uA) | 29.9 | 25.2 | 35.2 |
| supply, code 32 parked / switching (uA) | 158 / 224 | 157 / 218 | 160 / 227 |
| supply, code 63 parked (uA) | 256 | 249 | 260 |

benches/blocks/cp.sp was rerun at typical with the 1u NMOS fingers (`build/runs/pump_helper/block_cp`). The currents, mismatches, force taps, settling and drift stay close to the typical column above, for example 107.70 / 107.72 uA at code 32, 103.9 uA for the up current at 0.2 V, 21.9 % worst mismatch at code 63, taps at 0.2513, 0.4999 and 0.7483 of vdd and a frozen drift of 3 uV. Its PFD model still makes pulses near 200 ps, shorter than the pump now expects from mlc_pfd, so its offset (-10.6 ps at 0.6 V, -23.9 ps at 0.4 V, -12.0 ps at 0.8 V) and gain (70 uA) show the short-pulse behaviour and are not figures of the pump with mlc_pfd. Slow_hot and fast_cold were not rerun.

At typical the pump draws 0.27 mW at code 32 while switching and 0.31 mW parked at code 63. The worst mismatch at codes 24 and 63 sits at the top of the range. At code 63 the 4u PMOS switch needs its source near 0.85 V to carry 210 uA with its gate at ground, which squeezes the PMOS cascode once vctrl passes about 0.8 V, and at slow_hot (1.14 V) code 63 is already 4 % apart at 0.6 V. Codes up to 32 stay within 0.6 % from 0.3 to 0.9 V at every corner except code 24 at slow_hot (5.5 %).

The gain near zero lag is five to six times the pump current, and it rose with the strength of the cross-coupled pairs (260 uA with 2.5u PMOS, 650 uA with 3.1u). An earlier version without the pairs gave close to the pump current at lags of 100 and 200 ps, so the excess belongs to small lags, where both sides switch within a few ps of each other. The model should take the gain from this bench rather than from the code.

## Amplifier range at low vctrl

The first matching amplifier was two five-transistor halves with tied outputs. At 0.2 V only the PMOS-input half works, and its output cannot rise above its own source, about 0.75 V, while the PMOS line needed more. The up current was 5.5 % above the down current at 0.2 V and 27 % at 0.1 V. Feeding both input pairs into one PMOS mirror lets the output swing to within 0.15 V of either rail, and the mismatch dropped to 0.1 % over the whole range.

## Current against vctrl

Without cascodes the pump current fell from 107 uA at 0.6 V to 89 uA at 0.2 V, and code 63 was 2.7 % mismatched because its switch drop was twice the replica's. The kit's halo NMOS loses about 7 % of its current for 0.3 V less drain voltage even at L = 4u, so longer devices barely helped. Cascodes at fixed gates (0.59 V for the NMOS, 0.41 V for the PMOS, each one unit current through rppd above a unit diode) hold the array drains still, and the bias input is cascoded the same way so that each unit copies ibias exactly. The code 32 current now stays within 1 % from 0.3 to 0.9 V.

## No charge from short pulses

The first drivers were a NAND with cp_en, an inverter and a transmission gate of 0.5u to 1u devices, and the switches were 8 x 0.35u. Driven by an inv_1, the switch gates never completed a swing within a 100 ps pulse, and the pump delivered 5 uA of gain instead of about 100 uA. The drivers are now 4u NANDs and 3u inverters and gates, with about 10 fF at each input.

## Static phase offset

With plain drivers the offset was 37 ps at typical, with a net charge of -4.8 fC per cycle at zero lag. Probing the out and park switches separately showed why. Each side delivers charge from the moment its park switch turns off until its out switch turns off, because the current that has nowhere to go in a gap charges the switch node and then leaves through whichever switch turns on next. The up side's park gate and the down side's out gate came from the inverter, and the other two from the transmission gate, which led by about 25 ps. The down pulse was therefore 53 ps wider than the up pulse with 470 ps pulses, and about as much wider with short ones. Tuning the gate against the inverter moved the offset by only a few ps, and skewed inverters distorted the pulses.

A cross-coupled pair across each side's two switch gates makes them cross together. Its PMOS width sets the offset by about 3 ps per 0.1u at typical, and 3u gives -0.13 ps. The NMOS switch fingers were three times the PMOS fingers to keep the charge that each side moves while it switches about equal. They are now twice (1u against 0.5u), because with the wider fingers the pump gain stayed 5 % below the code current once the pulses were long enough to switch fully. Gating up and dn with cp_en in the first stage shifted the offset by 14 ps and was retuned.

The offset does not hold at the other corners. It is 3.9 ps at slow_hot and -9.4 ps at fast_cold. It also moves with vctrl, to -27 ps at 0.8 V at fast_cold. The cause is that the up switches respond to their gates near 0.4 V and the down switches near 0.9 V, which sit asymmetrically around the crossing, and the cross-coupled race turns that into timing. Holding the offset within 2 ps at every corner will need reduced-swing gate drive, with each pair's gate levels set from its own switch node so that both pairs commutate at their crossing.

## Frozen drift

Clearing the code bits with cp_en turned the sources off but left the switches toggling with up and dn. The frozen pump then moved vctrl by 1.3 mV in 1 us with up leading dn by 1 ns each cycle. The gate is now in the first driver stage, and the drift is 3 uV.

## Force taps

With the 4u/2u end switches the taps came out at 0.2530, 0.4980 and 0.7427 of vdd, because the end switches had a few hundred ohms against 40 kOhm. Four times that PMOS and three times the NMOS give 0.2513, 0.4999 and 0.7483.
