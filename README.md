# mainlane-clock

mainlane-clock is an injection-locked LC clock multiplier in IHP SG13G2 (1.2 V) for the receive bank
of a SerDes. It multiplies a 200 MHz or 156.25 MHz reference by 32 in an LC oscillator (6.4 GHz with
the coil's tap switch on, 5.0 GHz with it off) and hands four-phase 3.2 GHz or 2.5 GHz clocks to the
lanes through four CML drivers. Every rising reference edge fires a pulse of about half an oscillator
period that steers a burst of current into the tank through an NMOS pair, so the oscillator phase is
pulled back to the reference once a cycle. A charge-pump loop with a passive filter on a MOS varactor
keeps the free-running frequency on 32 fref, so the injection only has to correct phase.

```
 ref ─► refbuf ─┬─► pulsegen(inj_dly, width) ─► inj pair ─┐         ┌─► qdiv ─┬─► 4 × driver ─► lanes
                │                                         └─► tank ◄┘ vco     └─► cml2cmos ─► tspc16 ─┐
                ├─► tspc2 ─► clk_logic                         ▲ vctrl            (dummy on Q)       │ fdiv
                ├──────────────────────────────► pfd ─► cp ─► lpf ◄── force taps                      │
                └──────────────────────────────► bbpd ─► logic  ▲ └────────────────────────────────────┘
 bias: beta multiplier (oscillator core) and a V/R reference (CML tails, drivers, pump, injection tail)
```

## Results

No layout is drawn yet, so every circuit figure below comes from the schematic. The model rows
(bandwidth, margin, cold start, jitter) are model figures fed by schematic block runs at each corner,
and the logic row comes from the logic bench in Icarus. The lock, spur, power, step, pump offset and
timing rows come from the whole-transistor runs of `make -j 6 locks` on commit b0339fe, from the 90
degree step at every mode and corner, with the presets at the hold point where the injection puts
fdiv at the pump's zero as the loop has it (`doc/lock-runs.rst`, `doc/notes/lock-point.md`). The other rows come from the benches of `signoff run signoff/mainlane_clock.toml`
in `.ci/run` on a clean clone of commit 5e97b6b, before the pump and injection runs moved onto
mlc_bias. In sign-off, lock and hold come from the whole-transistor run for m64 at typical and from
the settling run elsewhere, and the spur, power and step comparison from transistor runs started in
lock. Rows that miss, and figures marked "not built", stand in `signoff/pending` with their reasons.

| row | limit | typical | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|
| tuning below / above 6.4 GHz | at least 5 % | 9.9 / 8.8 % | 13.4 / 6.1 % | 6.5 / 11.1 % | tank |
| tuning below / above 5.0 GHz | at least 5 % | 9.3 / 8.5 % | 12.2 / 6.1 % | 6.5 / 10.7 % | tank |
| overlap of adjacent codes, m64 / m50 | at least 30 % | 137 / 139 % | 113 / 118 % | 159 / 160 % | tank |
| start-up gain gm Rp, m64 | over 1 | 2.06 | 1.51 | 2.55 | tank |
| lock from a 90 degree step, m64 | at most 40 cycles | 14 | 19 | 14 | loop64 |
| cycles held after lock, m64 | at least 40 | 71 | 66 | 71 | loop64 |
| reference spur at the tank, m64 | at most -40 dBc | -40.0 dBc | -43.9 dBc | -36.7 dBc | loop64 |
| lock / held, m50 | at most 40 / at least 40 | 11 / 74 | 15 / 70 | 10 / 75 | loop50 |
| reference spur at the tank, m50 | at most -40 dBc | -35.7 dBc | -37.4 dBc | -35.8 dBc | loop50 |
| step model against transistors, m64 / m50 | at most 20 % | 1.8 / 3.2 % | 3.8 / 3.8 % | 0.7 / 5.5 % | loop64, loop50 |
| power, m64, loop with four loaded drivers | at most 30 mW (typical) | 21.1 mW | 17.3 mW | 26.7 mW | loop64 |
| tracking-loop bandwidth, m64 / m50 | 0.75 to 1.25 MHz | 0.85 / 1.07 MHz | 1.10 / 1.11 MHz | 0.94 / 0.99 MHz | model |
| phase margin, m64 / m50 | at least 55 degrees | 62.3 / 62.7 | 62.7 / 62.7 | 62.7 / 62.7 | model |
| cold start, m64 / m50 | at most 200 us | 154 / 171 us | 154 / 171 us | 154 / 171 us | model |
| jitter, m64 / m50, estimate | at most 1.5 ps | 0.10 / 0.11 ps | 0.15 / 0.13 ps | 0.10 / 0.10 ps | model |
| supply jitter, 10 mV at 1 MHz, m64 / m50, estimate | at most 1 ps (stretch) | 5.8 / 5.4 ps | 6.0 / 5.4 ps | 6.7 / 6.1 ps | model |
| pump offset at the trim, m64 / m50 | within 2 ps (own row) | +0.8 / +2.0 ps | +2.7 / +10.3 ps | +4.2 / +2.2 ps | loop64, loop50 |
| timing budget, m64 / m50 | at most 6 ps (own row) | 6.7 / 7.9 ps | 10.7 / 18.3 ps | 8.3 / 6.3 ps | loop64, loop50 |
| logic bench failures, cases, unknown outputs after reset | 0, at least 5, 0 | 0, 21, 0 | | | logic |
| quadrature error, duty | 2 degrees, 50 +- 2 % | not built | | | qdiv |

The tank rows come from fresh runs at one bank code and one vctrl, at the tuning ends and at the
adjacent pairs that a small-signal ranking puts near the least overlap; `make curves` runs every
pair (`doc/notes/tank-bench-time.md`). Bandwidth and margin are those of the tracking loop with injection off, from the measured Kvco at the
preset and the pump's measured gain at plus and minus 5 ps of lag. Cold start is counted through the
logic's own windows, without a Kvco retry, which no corner needed. The jitter figures are estimates
from simulated sensitivities and device noise (`doc/notes/noise-model.md`), and the pump's noise
sets most of them. At typical in m64 the power splits into about 4.8 mW for the oscillator, 4.1 mW for
the divider and converter, 11.3 mW for the four drivers and the rest for the reference path, pump,
detectors and bias. The m64 lock at slow_hot used to settle late (52 cycles on whole transistors),
because the pump started with a kick. With the pump started between two PFD pulses it locks in 21
cycles on whole transistors and 18 in the settling run (`doc/notes/pump-start.md`). The spur follows
the pump's static offset, which the injection must hold (`doc/lock-runs.rst`). The pump's offset is
now its zero as the loop has it, from one PFD and pump on mlc_bias with the loop's own edges and loads,
within 0.16 to 0.78 ps of the loop's own rest (`doc/notes/pump-loop-zero.md`). mlc_bias gives the pump
16.7 uA at slow_hot and 24.6 uA at fast_cold rather than 20 uA, so the pump's gain moved, and the
injection bench runs on mlc_bias too. The pulse centre moves with the tank's phase by up to 3 ps
either way, so the presets move it to the hold point, and every spur window's lag offset from rest
must lie within the bound under which it moves the spur by less than 1 dB; the whole-transistor
runs at m64 slow_hot and fast_cold and m50 slow_hot miss that bound (`doc/notes/spur-window-rest.md`). At fast_cold the model bench on mlc_bias gives bandwidths of 1.16 / 1.22 MHz (m64 /
m50, hand run).

A cold start leaves the bank code in place for as long as the part runs. Each lock bench therefore
takes the code of its own search and of a search at each end of -40 to 125 C that its corner is not
at, holds each at the other ends of that range on the oscillator with its loop loads, and reads the
margin of the rate inside the code's reach over vctrl 0.2 to 1.0 V (rows band_held64 and band_held50).
Today the held code falls out of reach by up to 0.92 % (m64, fast_cold, held at 125 C; hand runs of
`benches/presets.py --hold`, schematic), because the
oscillator's tail from the beta multiplier rises 1.8 times over the range and the tank's frequency
falls with it. `make held-lock MODE=m50` runs the whole loop at tt and 125 C on the codes of a cold
start at 25 C. On this design that run does not lock, so a part that cold-starts at one end of the
range can lose lock after a warm-up or cool-down and stays out of lock there until start is written
again. A resistor three quarters in rsil brings every margin positive, but the m64 split runs
at slow_hot and fast_cold then do not read the loop at rest, even from cycle 40, so the rows stand in
`signoff/pending`
(`doc/notes/band-held-temperature.md`).

![lock transient at typical](doc/plots/lock64_typical.png)

![lock transient at slow_hot](doc/plots/lock64_slow_hot.png)

![phase noise by source, m64, estimate](doc/plots/noise64_typical.png)

![tuning ranges](doc/plots/tuning_typical.png)


## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, sized from the gm/ID and delay tables
that `sizing/tables.py` builds from ngspice sweeps of the kit devices. The coil has no kit model, so
`models/coil.sp` holds a nested two-pi model of it outside every cell, and `models/lanes.sp` holds the
clock inputs of the eight samplers and 300 um of wire that load each driver in every bench.

| cell | function | ports (besides vdd, vss) |
|---|---|---|
| mlc_vco | NMOS cross-coupled core, AC-coupled tap switch, 5-bit MIM bank, MOS varactor | tank_p tank_n tap_p tap_n vctrl band4..0 tap_on ibias |
| mlc_refbuf | reference receiver with hysteresis | ref_in ref_buf |
| mlc_pulsegen | edge to CML pulse, 7-bit injection delay, width select | ref_buf inj_dly6..0 width_sel inj_en pulse_p pulse_n |
| mlc_inj | injection pair with a switched tail | pulse_p pulse_n tank_p tank_n ibias |
| mlc_qdiv | CML divide-by-2, quadrature, with a dummy converter input on Q | tank_p tank_n i_p i_n q_p q_n ibias |
| mlc_cml2cmos | CML to rail-to-rail | i_p i_n ck_cmos |
| mlc_tspc16 | divide-by-16 | ck_cmos fdiv |
| mlc_tspc2 | reference divide-by-2 for the logic | ref_buf clk_logic |
| mlc_pfd | phase-frequency detector, two dynamic flip-flops with a delayed reset and an enable | ref_buf fdiv en up dn |
| mlc_bbpd | arbiter for the injection alignment | ref_buf fdiv early |
| mlc_lockdet | phase window of about +-40 ps for the lock detector, one sample a cycle | ref_buf fdiv en in_window |
| mlc_cp | charge pump, 6-bit current, freeze and force taps | up dn icp5..0 cp_en vforce1 vforce0 vctrl ibias |
| mlc_lpf | passive second-order filter returned to vdd | vctrl |
| mlc_bias | beta multiplier and V/R reference, 20 uA outputs | en ib_vco ib_inj ib_qdiv ib_cp ib_drv0..3 |
| mlc_driver | CML output driver | in_p in_n out_p out_n ibias |

The calibration and lock logic is synthesisable SystemVerilog in `rtl/` (mlc_logic with its
sequencer, register block, counter and synchronisers), clocked by clk_logic at fref/2.
`doc/logic.rst` gives its start-up sequence, its rules and its register map. The phase-domain model
in `model/` holds the tracking loop, the calibration's windows and trim, the plant that the logic
bench closes its loops around, the counter-based Kvco estimator, the jitter integrator, the whole
loop's cycle-by-cycle step response (`model/step.py`, injection and pump together), which the lock
bench sets beside the transistor run, and the noise estimate (`model/noise.py`, fed by the runs of
`benches/noise.py`). ngspice has no periodic noise analysis and its devices are silent in transient, so
the jitter figures are estimates from simulated sensitivities and device noise
(`doc/notes/noise-model.md`). The design review and the cases it raised are in
`doc/design_review.rst`, the lock runs in `doc/lock-runs.rst`, the crossing corners in
`doc/crossings.rst`, and each design failure met so far has a short note in `doc/notes/`.

## Running it

The project needs ngspice 45 with its OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13, Python 3.11 with the packages pinned in `requirements.txt`, and `signoff`, the project's
sign-off tool, which judges every bench against the specification's limits. Only a run that ends in
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. Every make target that runs Python installs the pinned packages first.

```
make lock      # whole-transistor lock run from a 90 degree step: make lock MODE=m50 CORNER=slow_hot
make rest      # whole-transistor run from the presets with no step, and the loop's own pump zero
make test      # the unit tests (pytest)
```

A lock run first finds the presets that the logic would leave at its corner, from the oscillator on
its loop loads, block runs and two free runs of the whole loop. It then simulates the whole loop,
about 600 kit transistors, for 85 reference cycles at 3.125 ps a step, and beside it the settling run
with a behavioural oscillator and dividers. It prints each stage as it starts and the simulated time
every 40 ns. One run takes 43 to 55 processor minutes, and `make -j 6 locks` runs all six modes and
corners at once (`doc/lock-runs.rst`). The pump starts half a reference period after the first
reference edge, as the logic starts it, and every window that gives a figure prints the net pump
current from the filter's charge and the lag offset it implies. A rest run (`make rest`, `make -j 6
rests`, 50 to 62 processor minutes) runs the whole loop for 120 cycles from the presets with no step,
prints the net pump current, fdiv lag and vctrl every 10 cycles, and gives the pump's zero as the loop
has it ("Where the loop rests" in `doc/lock-runs.rst`).

Sign-off keeps the whole-transistor run for m64 at typical. Everywhere else it uses the
specification's two runs: the settling run from the 90 degree step for lock and hold, then 30 cycles
on transistors started in lock, at the presets' hold point, for the spur, the power and the step
comparison. Each lock bench also
gives its mode's timing rows: the pump's zero and gain over nine lags at the trim, the arbiter under
mismatch (20 samples) and the largest delay step. `make tank CORNER=slow_hot` runs the oscillator
bench at a corner, `make model` the model rows, `make curves` every bank code for the tuning plot, `make logic`
the logic bench, `make crossings` the block benches, tank bench and a free run at the crossing corners
(outside CI), and `make signoff` the whole sign-off run, with as many benches at once as cores
and one ngspice run in each. CI (`.ci/run`) installs the packages, builds the sizing tables, runs the
tests and the whole sign-off run, prints the core count, the wall time and processor minutes of each
stage, and prints `signoff/pending`.
