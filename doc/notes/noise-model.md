# Noise model of the locked oscillator

The jitter rows (jitter64, jitter50) and the supply-jitter rows (supply_jitter64, supply_jitter50) come
from a phase-domain model fed by block runs in ngspice. ngspice has no periodic noise analysis and its
devices are silent in transient, so every phase noise and jitter figure in this note is an estimate
from simulated sensitivities and device noise. None of it is a noise simulation of the loop.
`benches/noise.py` makes the runs at the corner of the run and `model/noise.py` holds the equations.

## The model

We sample the oscillator's phase x at each reference edge, in radians of the oscillator. Each edge the
injection pulls x by beta of its error against the reference r (in oscillator radians, so 32 times the
reference phase). Between edges the oscillator gathers its own free-running noise and the tracking
loop's correction. With G(f) the tracking loop's open loop from `model/loop.py` and
z = exp(j 2 pi f / fref):

    X = [(z - 1) Phi_free + (beta + (z - 1) G) R] / D,    D = (z - 1)(1 + G) + beta

Each source reaches the output through its own transfer:

| Source | Input | Transfer to the output phase |
|---|---|---|
| oscillator | free-running phase noise | (z - 1) / D, a high-pass with its corner near beta fref / 2 pi |
| reference path (receiver) | timing at ref_buf | (beta + (z - 1) G) / D, a low-pass |
| pump | timing at the PFD | (z - 1) G / D |

Timing at the reference is turned into oscillator phase by (2 pi fosc)^2, which is 32^2 times the
reference phase. The sampled model ends at fref / 2, which is also the top of both jitter bands
(100 MHz in m64, 78 MHz in m50). The jitter is `model.jitter.rms_jitter` of the total from 10 kHz.

The supply jitter is the peak time deviation for 10 mV of ripple at 1 MHz. The ripple moves the
free-running frequency by pushing times 10 mV, which is a free-running phase deviation of that over
1 MHz, and this reaches the output through the oscillator's transfer.

## Runs

| Run | Deck | What we take |
|---|---|---|
| free run | mlc_vco on mlc_coil, 20 uA bias, no injection path, 18 ns | frequency over 12 to 18 ns, differential peak swing |
| ISF | the same with 32 triangular kicks of 4 fC (6 ps wide) into tank_p, 12 cycles apart, each 1/32 cycle later | phase change of each kick |
| linearity | the same kicks at 8 fC | ratio to twice the 4 fC changes |
| device noise | 8 copies of coil and core, tank nodes held at 8 instants of the free run's last cycle | `.noise` of (i_p - i_n)/2 and (i_p + i_n)/2 through the holding sources |
| pump | mlc_cp at the trim code, up and dn held on, output held at vctrl | `.noise` of the output current |
| reference path | mlc_refbuf into mlc_pulsegen, ref_in through 50 ohm, DC levels 0.30 to 0.95 V (scaled to vdd) | input noise at the receiver's threshold, slope of a 50 ps edge |
| pushing | free run at vdd_vco +-10 mV | frequency change |

The kicked runs are compared with a run whose kick sources carry zero charge, so that all three runs
have the same breakpoints. The phase change of a kick is the mean crossing shift over the three cycles
before the next kick, less the same before this kick. The shift settles within six cycles. Every run
steps at 1/100 of the oscillator period.

Gamma is normalised to q_max = C_tank V_amplitude. C_tank is the differential tank capacitance from the
free-running frequency and the coil's differential inductance (1.50 nH in m64, 2.2 nH in m50, from
`models/coil.sp`), and V_amplitude is the differential peak swing. On an ideal tank this gives
Gamma = cos(theta) / 2 for charge into tank_p, an rms of 0.354. The ISF of a current from tank_n into
tank_p, Gamma(theta) - Gamma(theta + pi), and that of equal currents into both nodes,
Gamma(theta) + Gamma(theta + pi), follow from the core's half-turn symmetry.

The device noise is weighted by these ISFs as Hajimiri and Lee's effective ISF. The white part is the
density at fosc at each bias point, so the coil's loss appears as 4kT/Rp there. The flicker part is K
of a K/f + S0 fit below 100 kHz. White noise adds as the mean of Gamma^2 S over the cycle, flicker as
the square of the mean of Gamma sqrt(K). The second assumes that each noise current keeps its sign over
the cycle, because `.noise` gives no sign.

The pump is on for the PFD's shortest pulse (430 ps) of each cycle. That window passes d sinc(k d) of
the noise at harmonic k of fref (d the duty), and a lag t moves I t fref of mean current, with I the
pump's small-signal current.

The receiver's DC operating point never rests on the unstable middle of its Schmitt loop. The noise
is therefore taken at its stack node (xrb.sb) at the level of largest gain, just past the flip (0.56 V
at typical), and referred to the input. The output noise over gain and slope is sampled once a cycle.

A call of `noise.rows()` takes 70 to 105 s with two ngspice at once (about 150 s of CPU) at each of the three corners.

## Figures at typical

These are hand runs of `python3 benches/noise.py` at typical on the schematic, made while pump attempt 3 was
being changed, so they are model figures and not those of a sign-off run. The sign-off run of commit 24d2ffe
gave 0.103 / 0.112 ps of jitter and 5.8 / 5.3 ps of supply jitter at typical, and that of commit
fe63551, with pump attempt 4c, 0.101 / 0.109 ps and 5.8 / 5.3 ps (README).

The m64 figures are at band 12, vctrl 0.48 V, icp 27, beta 0.18, Kvco 100 MHz/V and a pump current of
91 uA. The m50 figures are at band 13, vctrl 0.64 V, icp 36, beta 0.23, Kvco 90 MHz/V and 121 uA (the
m64 current scaled by the code).

| Figure (estimate, model) | m64 | m50 |
|---|---|---|
| free-running frequency (GHz) | 6.586 | 5.135 |
| differential peak swing (V) | 1.02 | 1.05 |
| Gamma rms, charge into tank_p | 0.362 | 0.373 |
| Gamma rms, tank_n to tank_p | 0.693 | 0.719 |
| Gamma DC, charge into tank_p | -0.0078 | -0.0057 |
| 8 fC over twice 4 fC (rms) | 1.002 | 1.004 |
| differential noise current at fosc (A^2/Hz) | 1.25e-22 | 9.4e-23 |
| L free-running at 1 MHz (dBc/Hz) | -111.5 | -114.5 |
| L in lock at 1 MHz (dBc/Hz) | -122.1 | -123.2 |
| jitter, oscillator alone (ps rms) | 0.046 | 0.044 |
| jitter, reference path alone (ps rms) | 0.004 | 0.005 |
| jitter, pump alone (ps rms) | 0.093 | 0.102 |
| jitter, total (ps rms) | 0.104 | 0.112 |
| pushing (MHz/V) | -158 | -112 |
| supply jitter (ps peak) | 6.0 | 5.4 |

The pump sets most of the jitter. Its flicker noise passes below the tracking loop's bandwidth, where
the loop's type II gain beats the injection's pull. The oscillator's own noise is held to a plateau
near -127 dBc/Hz (m64) up to the injection's corner near 5.7 MHz. `doc/plots/noise64_typical.png`
and `doc/plots/noise50_typical.png` show the spectra by source. They are made by
`python3 doc/plots/noise.py build/runs/noise/typical/m64/spectra.txt --out doc/plots/noise64_typical.png`.

At slow_hot and fast_cold the m64 presets give 0.111 and 0.098 ps of jitter and 2.4 and 7.2 ps of
supply jitter (pushing -63 and -187 MHz/V).

## What fails or is missing

The supply jitter is 6.0 ps (m64) and 5.4 ps (m50) at typical, well over the 1 ps stretch row. The
pushing comes from the varactor bias ladder and the slice gates, which hang on vdd_vco, so a supply
step moves the tuning as vctrl would. The pushing is measured with the 20 uA bias from an ideal source,
so the bias block's own supply sensitivity is not in it.

The pulse generator's own timing noise is not in the estimate. Its outputs are the AND of a signal and
its delayed complement, so they carry no gain at any DC point and `.noise` at an operating point sees
nothing of the delay line's ramp. The model has the transfer for it (`injection` in
`model.noise.transfers`) but no source.

The m50 ISF carries a ripple near the 16th harmonic of the cycle, about 10 % of its peak. It repeats
exactly at 8 fC, so it is in the circuit or in the time steps and not a nonlinearity of the kicks. The fit
takes 12 harmonics and leaves 0.016 rms against 0.0005 in m64.

The held tank nodes leave the tail to its DC solution. At the crossings it sits 30 mV (m64) to 75 mV
(m50) below the free run's tail, because the tail node lags the swing in transient.

The pump noise is that of `circuits/mlc_cp.sp` as it stood at the run.
