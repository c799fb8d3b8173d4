# Pump static phase offset and gain

The detector and pump are judged together. benches/pump.py drives the real mlc_pfd and mlc_cp with ref_buf and fdiv square waves through 200 ohm with 40 ps source edges, one detector and pump for each lag, with vctrl held by a source. The net charge per cycle is integrated in the fifth cycle. The offset is the lag of fdiv behind ref_buf at zero net charge, and the gain at a lag L is (Q(L) - Q(0)) / (L I), with I the mean of the held up and down currents.

## Attempt 1: dynamic flip-flops and cross-coupled complements

mlc_pfd became two dynamic flip-flops (precharged node, 6 transistors and an output inverter each) with one reset, rst = NAND(NAND(up, dn), en). en = 0 holds the reset. In mlc_cp the cross-coupled inverter pairs across the switch gates were removed. Each side now makes a complementary pair (u_on, u_off) from up with cross-coupled NANDs, which are both high for one gate delay at each edge, so each switch pair turns its new switch on before the old one off. The up side drives its PMOS gates through one inverter each and the down side its NMOS gates through two. The intent is that each gate's threshold enters the start and the end of a pulse alike, so the width at both switch pairs is set by the same complementary pair.

Result at typical, code 32, vctrl 0.6 V (schematic, run `build/runs/pump/try1/c32_v060`):

| figure | before (first loop) | attempt 1 |
|---|---|---|
| static phase offset (ps) | 52.6 | -8.7 |
| gain ratio over lags of 1 to 50 ps | 5.6 near zero | 1.70 to 2.71 |
| up against down current (%) | | 0.02 |
| code current (uA) | 107.8 | 107.8 |
| change of charge from cycle 4 to 5 (fC) | | 0.30 |

The offset is a quarter of the first loop's but four times the 2 ps target, and the gain is still well above the code current, with a charge slope near 0.29 fC/ps around zero lag against 0.108 fC/ps for the code current. The cause was not found in the time available. The charge from -50 to +50 ps rises by 18.4 fC (1.7 times I), so the late pulse probably shrinks as the lag grows, or the switch nodes carry charge from one edge into the next. The next step is to probe the u_on and u_off widths of the late side and the switch node su against the lag.

Slow_hot and fast_cold, the other codes and the other vctrl levels were not run.

The deck with eleven detectors and pumps takes 12 minutes at 1 ps steps, so the default nine points at one corner take about 36 minutes with three runs side by side. Fewer lags for each deck or 2 ps steps are needed before the bench goes to the lock benches.

## Simulation speed

A 10 ns and a 3 ns free run of the whole loop (benches/loop.py deck, m64, band 15, vctrl 0.6 V, icp 32, pump frozen, en tied high in the PFD instance), one core each at typical, took 41.3 s and 23.1 s, so 2.6 s per simulated ns (run `build/runs/pump/speed`). The first loop took 3.2 s/ns in the same kind of run. The lock run itself was not timed.

## Attempt 2: cause of the excess gain

We probed attempt 1 at typical, code 32 and 0.6 V with one detector and pump for each of the lags -20, -5, 0, 5 and 20 ps, saving the switch gates and the switch nodes (run `build/runs/pump_helper/p2`). The detector itself was fine. Its shortest pulse at the pump inputs was 225 ps, both outputs fell within 0.7 ps of each other, and the difference of the two widths followed the lag.

The pulses were lost inside the pump. In each complementary pair, u_off falls three gate delays after up rises (it waits for u_on) and rises one gate delay after up falls, so it was low for only 91 ps of the 225 ps pulse. The NAND3 behind it never pulled it below 0.11 to 0.26 V in that time. The down side's two inverters made a runt of it at nd_park, which reached 0.42 V at zero lag, 0.59 V at +5 ps and only 0.86 V at +20 ps, but a full swing at -20 ps. The time for which each park switch was off therefore grew about twice as fast as its pulse. The gate crossings show it directly: from zero lag to +20 ps the up pair's on time grew by 23.8 ps and the down pair's shrank by 13.7 ps, 37.5 ps of difference for 20 ps of lag.

## Attempt 2a: longer shortest pulse

Two inverters of l=0.3u were placed in mlc_pfd between NAND(up, dn) and the reset gate. They add about 190 ps, so the shortest pulse is 430 ps at typical and 310 ps at fast_cold at the pump inputs, and every switch gate in the pump completes its swing (runs `p2a_typ`, `p2a_fc`). mlc_cp did not change. en still acts on the reset gate directly, so en = 0 resets both halves at once.

| corner, code, vctrl | offset (ps) | gain ratio | lags (ps) | mismatch (%) |
|---|---|---|---|---|
| typical, 32, 0.6 V | -5.80 | 0.946 to 0.955 | ±5, ±20 | 0.017 |
| typical, 20, 0.6 V | -1.34 | 0.936 to 0.947 | ±1, ±20 | 0.44 |
| typical, 48, 0.6 V | -6.77 | 0.953 to 0.964 | ±1, ±20 | 0.067 |
| fast_cold, 32, 0.6 V | -9.09 | 0.907 to 0.919 | ±5, ±20 | 0.001 |

Runs are in `build/runs/pump_helper/try2a`. The gain is now within 10 % of the code current at every point measured. The offset is not a fixed time. The net charge at zero lag grows with the code current, roughly as I times 10 ps less 0.6 fC, so it comes from charge that the switch gate edges move rather than from the widths of the gate pulses. The effective pulse widths from the gate thresholds agree within 0.2 ps between the two sides at fast_cold.

## Attempt 2b: smaller NMOS switches and a slower nd_out fall

Two changes to mlc_cp were first tried separately at typical, code 32 and 0.6 V (lags -5, 0, 5 and 20 ps). Narrowing the NMOS switch fingers from 1.5u to 1u (the replica finger with them) moved the offset to -4.14 ps and raised the gain to 0.974 to 0.982 (run `e1`). A 1.4u pull-down in place of 2u in the nd_out driver widens the down pulse and moved the offset to -2.42 ps (run `v1`). Attempt 2b has both.

| corner, code, vctrl | offset (ps) | gain ratio | lags (ps) | mismatch (%) |
|---|---|---|---|---|
| typical, 32, 0.6 V | -1.08 | 0.945 to 0.979 | ±1, ±20, ±50 | 0.017 |
| typical, 20, 0.6 V | 3.69 | 0.937 to 0.969 | ±1, ±50 | 0.46 |
| typical, 48, 0.6 V | -2.85 | 0.947 to 0.981 | ±1, ±50 | 0.093 |
| slow_hot, 32, 0.6 V | 1.37 | 0.956 to 0.978 | ±1, ±50 | 0.27 |
| fast_cold, 32, 0.6 V | -5.05 | 0.893 to 0.940 | ±1, ±50 | 0.001 |
| typical, 32, 0.3 V | -41.2 | 0.617 to 0.643 | ±1, ±50 | 0.011 |
| typical, 32, 0.9 V | 9.18 | 0.872 to 0.903 | ±1, ±50 | 0.026 |

Runs are in `build/runs/pump_helper/c1` and `try2b` (the same netlist). At 0.6 V the gain misses its limit only at fast_cold and +50 ps (0.893), and the offset is within 2 ps only at slow_hot. The offset still moves with the code, from 3.7 ps at code 20 to -2.9 ps at code 48 at typical, which the driver size cannot fix because it shifts every code by the same time. A charge of about -0.75 fC at zero lag that does not scale with the current is left, and it is about 11 ps at code 20.

Away from 0.6 V the pump is far off both targets. At 0.3 V the offset is -41 ps and the gain 0.62, with the gain as low at ±1 ps as at ±50 ps, and the charge changes by 0.52 fC from the fourth cycle to the fifth. Attempt 2a is worse there (gain 0.56 to 0.59, no zero of the charge between -50 and +50 ps, run `a2`), so this belongs to the pump core and not to the 2b sizes. Attempt 1 was never run at 0.3 V. The probe at 0.3 V (run `p2b_v030`) shows full gate swings, but the parking node sits at 0.305 to 0.310 V at zero lag and at 0.297 to 0.303 V at +50 ps, so the follower lets it move with the net charge that it has to supply, which is the code current times the lag each cycle. We think every change from park to out then moves the charge of su and sd (with the large cascode drains on them) by the difference between the parking node and vctrl, in proportion to the lag. A run with the parking node held at vctrl by an ideal source in place of the follower output confirms that the follower is the cause (run `ideal`, typical, code 32, 0.3 V). The offset became 1.98 ps, the gain 1.062 to 1.072 and the change from the fourth cycle to the fifth 0.002 fC, against -41.2 ps, 0.62 and 0.52 fC with the follower. The follower has one unit (3.37 uA) in each tail, which is small against the 108 uA that it parks.

## Attempt 2c: stronger follower, not kept

Four units in each follower tail in place of one (run `build/runs/pump_helper/c2`, typical, code 32) moved the 0.3 V point to an offset of -35.2 ps and a gain of 0.696 to 0.722, and the 0.9 V point to 22.2 ps and 0.900 to 0.935. The gain improved at both ends, but the offset at 0.9 V became worse than with attempt 2b (9.18 ps), so the follower went back to one unit. A stiffer parking node needs more than tail current, for example a second gain stage or a follower that sees the switch nodes, and it was not tried.

## Attempt 3: a fast parking node

The lock runs with attempt 2b rang about lock at 3 to 4 MHz (`lock-ringing.md`). The cause is the
follower's speed, not its offset. With one 3.4 uA unit in each tail and 2.7 pF on its output, the
parking node takes about 100 ns to follow vctrl, and every change of a switch pair from park to out then
moves 0.18 fC for each mV between the two nodes. In the m64 typical lock deck the node wandered from -15
to +41 mV about vctrl, and that charge outweighed the pump's own.

Attempt 3 makes the follower 16 times stronger (m=16 on every device of the amplifier, 54 uA in each
tail) and shrinks its capacitor from 36.5 um to 12 um square (about 0.2 pF), so that its time constant is
near a nanosecond and the node is back at vctrl long before the next pulse. A first version (3a) kept the
follower's plain mirrors. Version 3b puts low-voltage cascodes on vcn and vcp on all three mirrors, which
hold each mirror's output device at its diode's drain voltage. Runs at typical, code 27, seven or nine
lags (`build/runs/pump/typical`, pump bench):

| vctrl (V) | 2b offset (code 32) | 3a offset | 3b offset | 3b gain ratio |
|---|---|---|---|---|
| 0.30 | -41.2 | about -60 | -39.7 | 0.79 to 0.90 |
| 0.45 | | -20.4 | -13.1 | 0.95 to 1.02 |
| 0.60 | -1.08 | -1.3 | -1.19 | 1.05 to 1.09 |
| 0.90 | 9.18 | 18.0 | 18.0 | 0.98 to 1.01 |

In the first 200 ns of the m64 typical lock deck, 3a held the parking node 8 to 9 mV above vctrl with no
swing, and the phase came within 0.2 ps of its final value by cycle 20 and stayed there to the end of the
200 ns run, with no ringing (scratch run of the sign-off deck with 3a spliced in). So the dynamics are fixed. The static offset is not. At 0.3 V
the parking node sits 15 mV above vctrl between pulses (3a probe run), and the offset still runs from
-40 ps at 0.3 V to +18 ps at 0.9 V. The cascodes halved it at 0.45 V and did nothing at the ends, so the
rest comes from the input pairs, whose two drains sit at different voltages, the n pair's at the output
and at the PMOS mirror's diode. At the ends of the range one pair runs out of tail headroom, and its
drain mismatch then sets the offset. A version 3c with the n pair three times wider, for more tail headroom near 0.45 V, gave
-43.5 / -13.2 / -1.26 / +19.2 ps at the same four points, no better than 3b, so the n pair's headroom
is not what sets the offset at 0.45 V. What does was not found. Input cascodes or a folded-cascode
follower are the next things to try. Attempt 3b is in circuits/.

With 3b the m64 typical lock bench locks in 16 cycles and holds 69 (`doc/lock-runs.rst`). The pump's
gain at 0.6 V rose to 1.05 to 1.09, and at the m50 trim (code 36, 0.64 V) to 1.103, just over the
1.1 row, which 2b met. The old follower's lag used to pull that gain down.

## State after attempt 2

Attempt 2b is in circuits/. It is better than attempt 1 at every point where both were measured, and at typical, code 32 and 0.6 V the offset went from -8.7 ps to -1.08 ps and the gain from 1.70 to 2.71 to 0.945 to 0.979. It does not meet the targets across the range. The offset is within 2 ps only at code 32 and 0.6 V at typical and slow_hot. It is 3.7 and -2.9 ps at codes 20 and 48, -5 ps at fast_cold, -41 ps at 0.3 V and 9 ps at 0.9 V. The gain is within 10 % at 0.6 V except at fast_cold and +50 ps (0.893), and it falls to 0.87 at 0.9 V and 0.62 at 0.3 V. Slow_hot and fast_cold were run only at code 32 and 0.6 V, and codes 20 and 48 only at typical and 0.6 V.

mlc_pfd has 30 transistors (26 before) and mlc_cp is unchanged at 168. The two new PFD nodes are ordinary inverter outputs with l=0.3u devices. The whole-loop lock run was not timed with these cells. benches/blocks/pfd.sp and benches/blocks/cp.sp run with them at typical (runs `block_pfd`, 36 s, and `block_cp`, 3 min).

## Bench time

benches/pump.py now steps at 3 ps at most. On the lock bench's deck at typical (code 27, 0.453 V, seven
lags) 3 ps steps gave every charge within 0.002 fC of the 1 ps run in about a third of the time, and
10 ps steps were 0.09 fC off (scratch runs of that deck). The model bench runs the pump at the trim's
code and vctrl in each mode with the nine default lags, and the lock bench with seven, which it needs
only for the pump's zero.

## Attempt 4: steering switches ahead of the cascodes

Attempt 4 moves the out and park switches of each side to the drains of the unit arrays and gives each switch its own cascode. On the up side the path is px, PMOS out switch, PMOS out cascode (gate vcp), vctrl, and beside it px, PMOS park switch, PMOS park cascode, dummy. The down side is the same from nx with cascodes on vcn. The replica keeps the order of an output branch (unit, switch finger, cascode finger, rep). Every switch now has its source near a rail, so its overdrive no longer depends on vctrl, and no node swings between dummy and vctrl. The drivers, the unit arrays and the matching amplifier are unchanged. The cell and its runs are in `build/runs/pump_sw`.

The first version (4a, run `a4raw`) kept the long cascodes of 3b (PMOS 8u x 8, NMOS 4u x 8, l=0.5u) and their bias. At typical and code 27 its gain was 1.00 to 1.07 at every level, but the offset was -39.7, -28.8 and +5.8 ps at 0.3, 0.6 and 0.9 V, no better than 3b.

### Cause

Probes of the zero-lag deck (runs `probe_a4raw`) show that a cascode whose switch is off keeps conducting until its source has moved far enough to cut it off. Over the 4.5 ns off time at 0.3 V, pxo falls from 0.95 to 0.76 V and nxo rises from 0.19 V to 0.30 V. At the next change the array drain refills that node by charge sharing, so px drops by 40 mV and has come back only to 19 mV below its level when a 430 ps pulse ends. The array capacitance on px (all 63 units, used or not) times that 19 mV, a few fC, goes to vctrl on top of the code current times the pulse width. The droop stops at the cascode's drain, so the PMOS droop is cut short at high vctrl (pxo cannot fall below 0.9 V at 0.9 V) and the NMOS droop at low vctrl. The excess therefore still moves with vctrl, from about +3.7 fC at 0.3 V to -0.6 fC at 0.9 V in 4a.

Holding dummy at vctrl with an ideal source (diagnosis only) left 4a at +3.7, +3.7 and +1.6 fC, so with long cascodes the follower is a small part of it. The park branches droop in the same way and stop at dummy, so dummy still matters once the main term is made small, by about 0.2 fC for each mV between dummy and vctrl with the short cascodes below (4b against 4b with an ideal source at 0.3 V, where the follower sat 9 mV above vctrl).

### Sized variants

Smaller cascodes keep less charge on the drooping node and let px recover faster. The table gives the net charge at zero lag (fC) at typical and code 27 from one-lag probe decks (runs `probe_<variant>`). At about 87 uA, 1 fC is about -11.5 ps of offset.

| variant | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| 4a, long cascodes | 3.76 | 2.72 | -0.57 |
| 4a, dummy held by an ideal source | 3.70 | 3.67 | 1.65 |
| l=0.25u cascodes | 1.60 | 1.08 | -1.17 |
| 4b: PMOS 4u x 8, NMOS 2u x 8, l=0.13u, vcn raised | 1.11 | 0.12 | -0.71 |
| 4b, dummy held by an ideal source | -1.02 | -0.43 | 0.78 |
| 4b, plain follower mirrors | -0.17 | -0.06 | 0.70 |
| 4c: 4b with plain follower mirrors and 1 pF on vcn and vcp | 1.12 | 0.06 | -1.29 |

The short cascodes need about 0.15 V more on vcn than long ones, which an rppd of 200u in place of 115u gives (sink drains near 0.18 V at typical). Once the follower cascodes were taken off vcn and vcp (4b with plain mirrors), the switch changes moved vcn by 50 mV and vcp by 30 mV peak to peak during each pulse at 0.9 V, through the gate capacitance of the pump cascodes, whose sources now swing. With 1 pF on each node the follower type no longer made a difference (4b with its cascoded follower and the caps gave 0.98, 0.05 and -1.20 fC), so 4c keeps the plain mirrors of 3a and has 170 transistors against 174 in 3b. Narrower PMOS cascodes (2u x 8) lost their headroom at slow_hot (+6.5 fC at 0.9 V), and 1u PMOS switch fingers tilted the 0.9 V end further (-1.35 fC at typical).

### Attempt 4c on the pump bench

Nine lags (-50 to 50 ps), one deck for each point, run `build/runs/pump_sw/a4c`:

| corner, code, vctrl | offset (ps) | gain ratio | code current (uA) | mismatch (%) |
|---|---|---|---|---|
| typical, 27, 0.30 V | -12.73 | 1.011 to 1.043 | 85.1 | 0.06 |
| typical, 27, 0.45 V | -2.36 | 1.009 to 1.041 | 85.9 | 0.14 |
| typical, 27, 0.60 V | -0.69 | 1.008 to 1.039 | 86.5 | 0.22 |
| typical, 27, 0.90 V | 14.06 | 1.007 to 1.051 | 87.5 | 0.54 |
| typical, 20, 0.60 V | 2.05 | 0.975 to 1.008 | 64.8 | 0.31 |
| typical, 48, 0.60 V | 3.26 | 1.035 to 1.075 | 148.1 | 1.89 |
| typical, 37, 0.65 V | -0.31 | 1.031 to 1.063 | 116.8 | 0.42 |
| slow_hot, 27, 0.30 V | -17.85 | 1.025 to 1.048 | 86.3 | 0.02 |
| slow_hot, 27, 0.60 V | -8.36 | 1.038 to 1.056 | 88.6 | 0.86 |
| slow_hot, 27, 0.90 V | -9.65 | 1.019 to 1.066 | 90.9 | 3.67 |
| slow_hot, 37, 0.65 V | 4.10 | 1.047 to 1.071 | 117.7 | 2.15 |
| fast_cold, 27, 0.30 V | -7.65 | 0.976 to 1.029 | 84.7 | 0.03 |
| fast_cold, 27, 0.60 V | 3.70 | 0.961 to 1.016 | 85.9 | 0.02 |
| fast_cold, 27, 0.90 V | 10.53 | 0.963 to 1.024 | 86.8 | 0.12 |
| fast_cold, 37, 0.65 V | 1.07 | 0.997 to 1.047 | 116.3 | 0.09 |

The gain is within 10 % at every point, including 0.3 V, where 3b gave 0.79 to 0.90. The offset is within 2 ps only near 0.6 V at typical (codes 27 and 37) and at fast_cold with code 37. At typical it still runs from -12.7 ps at 0.3 V to +14.1 ps at 0.9 V, against -39.7 and +18.0 ps for 3b, and at slow_hot it runs from -17.9 to -8.4 ps at code 27. What is left is the droop that stops at vctrl or at dummy. The charge settles within 0.04 fC from the fourth to the fifth cycle everywhere.

The headroom check (held pumps swept over vctrl, runs `dc_final_<corner>_<code>`) shows where the bias runs short. At code 20 every unit array has at least 0.13 V across it at every corner. At code 48 the short cascodes need more gate drive, so the PMOS units are left with 0.10 to 0.14 V at typical (px at 1.06 to 1.10 V) and 0.07 to 0.11 V at slow_hot, and the NMOS units with 0.13 to 0.17 V. At slow_hot and 0.9 V the PMOS out cascode has 44 mV across it at code 20 and 70 mV at code 48, so it leaves saturation. These are the points where up and down part (1.9 % at typical and code 48, 2.1 % and 3.7 % at slow_hot). The code current is about 5 % below that of 3b (86.5 against 91.4 uA at typical, code 27, 0.6 V), because the bias input keeps its long cascode.

benches/blocks/cp.sp was run at typical with 4c and with 3b, each given as the cell netlist (runs `block_cp` and `block_cp_3b`).

| figure | 3b | 4c |
|---|---|---|
| code 32 current (uA) | 107.7 | 101.7 |
| spread of the code 32 current over 0.3 to 0.9 V (%) | 1.00 | 2.58 |
| mismatch over 0.3 to 0.9 V at codes 24, 32 and 63 (%) | 0.34, 0.025, 6.5 | 0.76, 0.026, 11.5 |
| static phase offset at 0.4, 0.6 and 0.8 V (ps) | -33.3, -15.5, -20.1 | 16.9, 18.4, 27.8 |
| supply while switching at code 32 (uA) | 351 | 343 |
| frozen drift (uV) | 3.5 | 4.6 |

The force taps and their settling times are unchanged. The block bench drives the pump from a PFD model of kit cells with a shorter reset path than mlc_pfd, and we think its shorter pulses leave the unit drains further from recovery, which would explain why 4c is offset positive there at every level.

A pump deck with nine lags and the held pumps took 298 s for 3b and 281 s for 4c on one core (typical, code 27, 0.6 V, runs `a3b_time` and `a4c`, three runs side by side). 4a, with 176 transistors, took about 380 s while the machine was more heavily loaded.

A pump that meets the offset target will need the off cascode to stop conducting at once rather than by its own droop, for example by switching its gate to the rail together with its switch, so that its source keeps its level between pulses. This was not tried. Attempt 4c is now in circuits/ in place of 3b, because its gain holds within 10 % at every point measured; its offset at slow_hot is worse than 3b's at the m64 trim (about -10 against -3.8 ps, interpolated from the table above). Its lock runs are in `doc/lock-runs.rst`.
