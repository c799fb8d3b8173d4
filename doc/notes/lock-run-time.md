# Lock run time

The whole-loop lock transient (benches/lock.py on the `loop.deck` of benches/loop.py) ran at 3.2 to 3.4 s per simulated ns in m64 and 3.0 to 3.2 s/ns in m50 in CI, against the 2 s/ns we aim at. We timed short decks that behave like the lock run, found where the time goes and tried the usual remedies. Only the lane load model changed, and it gained about 5 %. The aim is still missed.

## How the rate was measured

Every deck is `loop.deck` at typical with the reference running from the first cycle and the pump enabled on it, at presets near the landed ones (m64: band 12, icp 27, inj_dly 72, vctrl 0.458 V; m50: band 13, icp 36, inj_dly 24, vctrl 0.642 V). All runs are hand runs in /work/runs/rate, made through `sim.run` with the corner's models from the schematic. The rate is processor time per simulated ns, counted in one of two ways:

- long less short: a 42 ns run less a 12 ns run of the same deck, both started together, over 30 ns;
- inside one run: ngspice stops at 12 ns, the control block reads the run's own processor ticks (/proc, through `shell`) and resumes, and the ticks at the end give the rate over the rest. This leaves out the operating point and start-up, as the first way does, without the scatter between two processes.

The machine was shared with other benches through the whole work (load 5 to 8 on 8 cores). The same deck read from 4.1 to 5.3 s/ns in runs started a few minutes apart, and two copies started together differed by up to 8 %. So a gain smaller than about 5 % can't be shown with one pair, and the rates here are about 1.5 times those seen in CI.

| deck (typical) | method | rate (s/ns) | run |
|---|---|---|---|
| m64, reference from 6 ns | 42 ns less 12 ns, 2 side by side | 4.90 | base_m64_42, base_m64_12 |
| m50, reference from 6 ns | 42 ns less 12 ns, 3 side by side | 3.74 | base_m50_42, base_m50_12 |

## What a time point costs

Every deck took 322 time points per simulated ns after the first nanosecond at 3.125 ps a step. That is the 320 of the step limit and about 2.5 a nanosecond more at the corners of the reference and enable PWL sources. No point was rejected after 12 ns, and the 9 to 14 rejected points of each run all fall in the start-up. The step never drops below the limit, so no node drags the step at 3.125 ps.

Newton took 3.2 iterations a point (3.17 to 3.23 in every deck below, whichever group was left out), and loading the matrix took 90 % of the analysis time (193 of 213 s in base_m64_42). The time is therefore the step limit times 3.2 iterations times the device evaluations, and the device evaluations follow the count of kit transistors (594 PSP devices and 67 rppd in the whole deck).

## Share of each group

Each group was left out of a copy of the m64 deck text (reference from 6 ns) and timed inside the run from 12 to 42 ns, in batches of three with the whole deck in each batch. Where a group drives a net that others use, the copy drives it instead (the reference PWL straight onto ref_buf, sine sources at f_osc/2 on i and q and an fdiv PWL 20 ps behind the reference, 20 uA sources for the bias outputs, up and dn held low, a 20 kOhm load on a bias output left open).

| group left out | PSP devices | share of devices | rate, whole deck / without (s/ns) | measured share | batch |
|---|---|---|---|---|---|
| drivers and lanes | 80 | 13 % | 5.32 / 4.47 | 16 % | cutb0 |
| pump | 170 | 29 % | 5.32 / 3.91 | 27 % | cutb0 |
| PFD, arbiter and lock detector | 154 | 26 % | 4.34 / 3.31 | 24 % | cutb1 |
| pulse generator, injection pair, reference buffer | 51 | 9 % | 4.34 / 4.44 | -2 % | cutb1 |
| divider chain (mlc_qdiv, mlc_cml2cmos, mlc_tspc16, mlc_tspc2) | 84 | 14 % | 4.11 / 3.09 | 25 % | cutb2 |
| bias | 28 | 5 % | 4.11 / 3.74 | 9 % | cutb2 |

The oscillator and filter (27 PSP devices, 20 rppd) make up the rest. The measured shares add up to 98 %, so with the scatter above each one is good to about 10 points, and the device count is the better guide. None of the groups changes the iterations a point, so no one block is the expensive one by its activity. The pump, and the PFD with the arbiter and lock detector, carry half of the deck's devices between them, which is why the lock run costs more than a free run without the detectors.

## Tries

### A 4 ps step in m50

4 ps is 50 steps of the 5 GHz cycle. At typical it cut the points by 22 % and raised the iterations a point from 3.17 to 3.33, so the rate fell from 3.63 to 3.16 s/ns (13 %, step_m50_typical_3p125 against step_m50_typical_4p, side by side, 12 to 42 ns). Runs of 66 ns with the reference from 6 ns went through at typical and slow_hot. At fast_cold the run stopped with "timestep too small", at 41.2 ns at the branch of the vdd_bias source (step_m50_fast_cold_4p_nomarks) and, with the stop at 42 ns, at 42.0 ns at the inner node of the varactor coupling capacitor xvco.xcva_p (step_m50_fast_cold_4p). The same deck at 3.125 ps ran to 66 ns at fast_cold (step_m50_fast_cold_3p125). The m50 step therefore stays at 3.125 ps, as `loop.STEPS` has it.

### Lane load with one tail

models/lanes.sp had a tail device at each of its four taps. The four tails now form one kit device with m=8 on a common tail node, and the taps, wire sections and clock pairs are unchanged. The taps sit within about 2 ps of each other on the wire, so the four tails moved together anyway. The deck loses 12 of its 594 PSP devices.

benches/blocks/driver.sp read the same to four digits at typical, slow_hot and fast_cold (runs lanes/driver_before_CORNER against lanes/driver_kit_CORNER, the old file under another subcircuit name against the new one). At typical:

| figure | before | after |
|---|---|---|
| far-end amplitude at 3.2 / 2.5 GHz (mV) | 355.4 / 376.3 | 355.4 / 376.3 |
| rise / fall at 3.2 GHz (ps) | 63.4 / 63.6 | 63.4 / 63.6 |
| rise / fall at 2.5 GHz (ps) | 68.0 / 67.8 | 68.0 / 67.8 |
| delay at 3.2 / 2.5 GHz (ps) | 61.5 / 62.4 | 61.5 / 62.4 |
| supply current at 3.2 / 2.5 GHz (mA) | 2.240 / 2.269 | 2.240 / 2.269 |
| input capacitance a side (fF) | 25.95 | 25.95 |

benches/blocks/qdiv.sp, which carries four drivers on their lanes, also read the same at typical except for the I-to-Q error at the drivers' far end, which moved from -0.041 to -0.049 degrees in m64 and from -0.014 to -0.020 degrees in m50 (lanes/qdiv_kit against lanes/qdiv_shared).

Lumping the lanes further, into two taps of two lanes on 150 um sections, moved the far-end delay by 0.3 % and the edges by 0.2 % (lanes/driver_twotap). It was not taken, because it changes the shape of the load to save 16 more devices.

In the whole loop, with the first reference edge put on an fdiv edge as in the lock run, runs of 24 ns were timed inside the run from 12 ns, three at a time in the orders old, new, old and new, old, new:

| mode | old lanes (s/ns) | one tail (s/ns) | runs |
|---|---|---|---|
| m64 | 4.96, 4.93, 4.62 (mean 4.84) | 4.71, 4.37, 4.53 (mean 4.54) | final_m64_* |
| m50 | 4.98, 4.72, 4.03 (mean 4.58) | 4.16, 4.37, 4.22 (mean 4.25) | final_m50_* |

The gain is 6 to 7 % on the means, with a scatter of the same size, and the device count alone would give 2 %. We take it as about 5 %. Points and iterations were the same to the count in both.

### Nodes that drag the step

At 3.125 ps none does. At a longer step the stiff nodes are the inner nodes of cap_cmim. The kit's capacitor is 55 mOhm in series with the MIM capacitance, a time constant from 5 fs to 1 ps for the 0.1 to 20 pF in our cells, far below the step, and the trapezoidal rule does not damp such a mode. After any sharp change the capacitor current alternates in sign from one point to the next, and the step collapses. Both failures above show it, at the bias's own capacitors on vdd_bias (xcpg, xcpv, each from a mirror gate straight onto the ideal supply) and at the coupling capacitor of the varactor. The same failure stopped the m64 deck at 4 ps on the bias supply (loop-presets.md). The node sits inside the kit device, so no cell change removes it, and the cells were left alone. What would mend it is damping in the integration, either Gear (which damps the tank as well, and would flatter the lock) or a trapezoidal rule with a little damping, which was not tried. The PWL corners add about 2.5 points a nanosecond, under 1 %, and are not worth mending.

### A 4 ps step in m50 with a damped trapezoidal rule

The stop at fast_cold above comes from the undamped trapezoidal rule at the kit capacitor's inner node,
so the same deck was run with ngspice's `xmu` option, which moves the trapezoidal rule a little towards
backward Euler (runs xmu49_m50_fast_cold_4p and xmu45_m50_fast_cold_4p in /work/runs/rate, script
xmu.py). Both ran to 66 ns at fast_cold at 4 ps, with 252 points and 3.47 iterations a nanosecond-point
against 322 and 3.31 at 3.125 ps, about 18 % less work.

The step is not free, though. Free runs of the whole loop at typical with no reference (band 13,
vctrl 0.642 V, read from 14 to 24 ns; runs free_*_m50, script xmu_free.py) gave:

| integration | frequency (GHz) | against 3.125 ps | tank amplitude (mV) |
|---|---|---|---|
| trap, 3.125 ps | 5.000055 | | 1001.8 |
| trap, 4 ps, xmu 0.49 | 4.998696 | -272 ppm | 990.9 |
| trap, 4 ps | 4.996755 | -660 ppm | 1004.7 |

The trapezoidal rule runs an oscillator slow by about (omega h)^2 / 12, 800 ppm at 3.125 ps and 1300 ppm
at 4 ps in m50, and the damping moves it back part of the way while taking 1 % off the amplitude. The
lock range in m50 is about 1100 ppm of the oscillator (beta 0.23 at 156.25 MHz), and the presets, the
transfer curve and the noise runs all run at 3.125 ps. A lock run at 4 ps would therefore start several
hundred ppm away from the frequency its presets were found for. It would only hold if every m50 deck
moved to the same step and option together, which would save about 18 % of the m50 runs' time. That was
not done here; the step stays 3.125 ps in both modes.

### Looser Newton tolerances

The m64 deck at typical, with the reference from the free run's second fdiv edge, was timed from 12 to
42 ns beside an unchanged copy (script tol.py in /work/runs/rate, runs tol_*_m64):

| options | rate (s/ns) | iterations a point | tank crossings at the end against the unchanged deck |
|---|---|---|---|
| unchanged | 3.40 | 3.23 | |
| abstol 1e-10, vntol 1e-5 | 3.39 | 3.16 | +0.003 ps |
| unchanged (second pair) | 3.66 | 3.23 | |
| reltol 2e-3 | 3.46 | 3.18 | +0.008 ps |

Neither cut the iterations by more than 2 %, so the tolerances stay at ngspice's defaults.

## What is left

The lock run is set by the device count of the pump and the detectors at a step the oscillator needs. The arbiter (mlc_bbpd) and the lock detector are 124 of the 594 PSP devices, and the lock figures read neither of their outputs. They only load ref_buf and fdiv and draw from vdd_pump. A lock deck with a stand-in for their input gates would save about a fifth of the time. That is a change of `loop.deck` and of the vdd_pump power figure, and it was not made here.

The runs of this note took 86.5 processor minutes (35 whole-loop runs), and the block benches about 6 more.
