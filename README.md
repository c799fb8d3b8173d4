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

Every figure below comes from the schematic (no layout is drawn yet), from the benches of
`signoff run signoff/mainlane_clock.toml`. Figures marked "not built" have no bench yet and stand in
`signoff/pending`.

| row | limit | typical | slow_hot | fast_cold | run |
|---|---|---|---|---|---|
| tuning below / above 6.4 GHz | at least 5 % | 9.1 / 10.1 % | 12.8 / 7.4 % | 5.7 / 12.5 % | tank |
| tuning below / above 5.0 GHz | at least 5 % | 8.6 / 9.7 % | 11.5 / 7.3 % | 5.7 / 12.0 % | tank |
| overlap of adjacent codes, m64 / m50 | at least 30 % | 140 / 138 % | 110 / 115 % | 168 / 156 % | tank |
| start-up gain gm Rp, switch on | over 1 | 2.11 | 1.54 | 2.60 | tank |
| lock from a 90 degree step, m64 | at most 40 cycles | 15 | 20 | 13 | loop64 |
| cycles held after lock, m64 | at least 40 | 85 | 80 | 87 | loop64 |
| reference spur at the tank, m64 | at most -40 dBc | -37.8 dBc | -42.8 dBc | -37.9 dBc | loop64 |
| power, m64, loop with four loaded drivers | at most 30 mW (typical) | 20.9 mW | 17.1 mW | 26.5 mW | loop64 |
| quadrature error, duty | 2 degrees, 50 +- 2 % | not built | | | qdiv |
| lock, hold and spur, m50 | as m64 | not built | | | loop50 |
| jitter, bandwidth, margin, cold start | | not built | | | model |

The lock run starts from presets that loop64 finds at the corner from free runs of the whole loop
(bank code and vctrl within 20 ppm of 32 fref), the pump code from the trim rule, and inj_dly from
the delay line sweep and the injection's per-pulse transfer. At typical the injection's beta is 0.18
(lock range 5.8 MHz), and the power splits into 4.8 mW for the oscillator, 4.1 mW for the divider and
converter, 11.3 mW for the four drivers, 0.2 mW for the reference path and 0.6 mW for the pump and
bias.

![lock transient](doc/plots/lock64_typical.png)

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
| mlc_pfd | phase-frequency detector of kit flip-flops | ref_buf fdiv up dn |
| mlc_bbpd | arbiter for the injection alignment | ref_buf fdiv early |
| mlc_cp | charge pump, 6-bit current, freeze and force taps | up dn icp5..0 cp_en vforce1 vforce0 vctrl ibias |
| mlc_lpf | passive second-order filter returned to vdd | vctrl |
| mlc_bias | beta multiplier and V/R reference, 20 uA outputs | en ib_vco ib_inj ib_qdiv ib_cp ib_drv0..3 |
| mlc_driver | CML output driver | in_p in_n out_p out_n ibias |

The calibration and lock logic is not built yet; the rules it must follow are in `doc/logic.rst`.
The design review and the cases it raised are in `doc/design_review.rst`, and each design failure met
so far has a short note in `doc/notes/`.

## Running it

The project needs ngspice 45 with its OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11
with NumPy, SciPy, matplotlib and pytest, and `signoff`, the project's sign-off tool, which judges
every bench against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make lock      # the typical lock run of the 6.4 GHz mode, with its plot in doc/plots/
make test      # the unit tests (pytest)
```

A lock run simulates about 640 kit devices for 505 ns at 3.125 ps a step and takes about an hour of
one thread per corner, so the whole sign-off run takes about an hour and a half on 8 cores.

`make tables` rebuilds the sizing tables in `build/sizing/`, `make tank CORNER=slow_hot` runs the
oscillator bench at a corner, `make behavioural` runs the behavioural loop, and `make signoff` runs
`signoff run signoff/mainlane_clock.toml` whole. CI (`.ci/run`) installs the Python packages, builds
the tables, runs the tests and the whole sign-off run, and prints `signoff/pending`.
