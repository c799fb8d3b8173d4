Crossing corners
================

The three sign-off corners hold process, supply, temperature and passives together. The crossings
below pull them apart, as the specification's ranges allow, and each block's shortest bench, the tank
bench and a short free run of the whole loop are run once at each of them. They are not part of CI.
``python3 benches/crossings.py`` runs them, at most three ngspice runs at once, and writes
``build/runs/crossings/summary.md``. A bench that exits with an error, or runs longer than 40 minutes,
is listed as failed. Any bench script takes a crossing by name from ``$MLC_CORNER``.

The figures below were taken with attempt 2b of the pump and the one-gate arbiter. The crossings were
not run again after attempts 3b and 4c of the pump, the three-gate arbiter or the move to the KLU
solver.

Corners
-------

=============  =======  =====  =======  ========  ============================================
name           devices  vdd    temp     passives  reason
=============  =======  =====  =======  ========  ============================================
slow_cold      ss       1.14   -40 C    wcs       slow and cold
fast_hot_low   ff       1.14   125 C    typ       fast and hot at low supply
slow_bcs       ss       1.14   125 C    bcs       slow_hot with the passives flipped
fast_wcs       ff       1.26   -40 C    wcs       fast_cold with the passives flipped
=============  =======  =====  =======  ========  ============================================

The passive skews keep the supply and temperature of the corner they are flipped from, because that
is where the tuning range and the bias margins are tightest. fast_hot_low keeps typical passives, so
that it shows the devices alone.

Results
-------

The whole set was run once with ``CROSSINGS_DIR=build/runs/crossings python3 benches/crossings.py``,
on the schematic with kit junction areas and estimated wire loads. Each bench has its folder in
``build/runs/crossings/<corner>/<bench>/``, the tank bench's runs are in ``<corner>/tank/``, and the
figures each bench printed are in ``<corner>/<bench>.out``. The redesigned PFD and pump are in the
set again (``pfd.sp`` with the en pin, ``cp.sp`` unchanged). The table holds the figures that matter
for each bench. "fails" means that the bench stopped with an error.

========  ====================================================  ====================  ====================  ====================  ====================
bench     figure                                                slow_cold             fast_hot_low          slow_bcs              fast_wcs
========  ====================================================  ====================  ====================  ====================  ====================
bbpd      decision at +1 / -1 ps                                1 / 0                 1 / 0                 1 / 0                 1 / 0
bbpd      offset, held-state shift (ps)                         0.00, -0.64           0.00, -0.17           0.00, -0.47           0.00, -0.25
bbpd      supply (uA)                                           8.6                   13.0                  10.1                  11.2
bias      ib_vco, ib_cp (uA)                                    12.8, 17.6            28.3, 19.0            30.5, 20.9            14.9, 19.7
bias      supply, en = 0 (uA, nA)                               173, 0.8              220, 403.7            240, 51.9             196, 1.4
bias      ib_vco, ib_cp at 90 % (us)                            0.89, 1.14            0.83, 0.91            0.87, 0.94            0.85, 0.91
cml2cmos  duty 3.2 / 2.5 GHz (%)                                45.4 / 48.0           51.8 / 51.8           47.4 / 48.8           51.5 / 51.5
cml2cmos  duty 3.2 GHz, slow_hot input (%)                      34.3                  51.9                  44.1                  51.5
cml2cmos  rise delay 3.2 GHz (ps)                               168                   110                   156                   108
cml2cmos  first TSPC stage, slow_hot input (GHz)                1.60                  1.60                  1.60                  1.60
cp        code 32 up / dn at 0.6 V (uA)                         107.2 / 107.2         112.1 / 114.2         109.2 / 109.5         108.0 / 108.0
cp        mismatch 0.2-1.0 V, codes 24 / 32 / 63 (%)            10.3 / 2.2 / 42.6     4.2 / 9.2 / 43.2      9.0 / 17.7 / 55.7     0.2 / 0.0 / 2.5
cp        mismatch 0.3-0.9 V, codes 32 / 63 (%)                 0.06 / 17.1           1.82 / 17.1           0.57 / 26.0           0.01 / 0.8
cp        static phase offset at 0.6 V (ps)                     -43.2                 -0.7                  -38.1                 -86.0
cp        frozen drift over 1 us (uV)                           0.3                   522.3                 18.2                  8.3
driver    far-end amplitude 3.2 GHz (mV)                        333                   371                   285                   422
driver    duty (%), delay (ps) at 3.2 GHz                       50.0, 67              50.0, 62              50.0, 58              50.0, 65
driver    tail vds - vdsat, pre / out (mV)                      70 / 138              146 / 160             71 / 125              245 / 267
driver    supply 3.2 GHz (mA)                                   1.88                  2.48                  2.18                  2.34
lockdet   window low / high (ps)                                -58.4 / +63.7         -35.3 / +40.4         -57.7 / +65.6         -29.0 / +32.9
lockdet   in_window set, held, en low                           1, 1, 0               1, 1, 0               1, 1, 0               1, 1, 0
lockdet   supply (uA), input (fF)                               28.1, 7.46            31.2, 8.06            28.5, 7.43            33.4, 8.18
lpf       R (kOhm), C1, C2 (pF)                                 21.8, 35.2, 2.24      20.4, 32.1, 2.04      18.4, 28.9, 1.84      21.8, 35.2, 2.24
lpf       zero (kHz), pole (MHz)                                207, 3.46             243, 4.05             300, 4.99             207, 3.46
pfd       static offset (ps), gain near zero                    0.0, 0.983            0.0, 1.001            0.0, 0.994            0.0, 0.992
pfd       shortest pulse (ps)                                   556                   440                   635                   317
pulsegen  delay code 0, span (ps)                               522, 427              368, 242              520, 282              313, 294
pulsegen  mean step, step from code 0 to 1 (ps)                 3.37, 4.20            1.91, 2.39            2.22, 2.76            2.31, 2.85
pulsegen  pulse width m64 / m50 (ps)                            147 / 165             93 / 101              140 / 155             85 / 92
qdiv      swing at 6.4 GHz in (V)                               0.440                 0.447                 0.331                 0.641
qdiv      driver outputs 6.4 GHz: quad (deg), duty I / Q (%)    -0.05, 50.22 / 50.03  -0.04, 50.15 / 50.06  -0.03, 50.09 / 50.07  -0.07, 50.32 / 49.92
qdiv      driver pre-driver tail, lowest (V)                    0.197                 0.298                 0.275                 0.284
qdiv      supply 6.4 GHz (mA)                                   2.25                  2.81                  2.42                  3.21
refbuf    thresholds up / down (V)                              0.748 / 0.365         0.650 / 0.498         0.685 / 0.437         0.726 / 0.533
refbuf    rising delay, edge (ps)                               111, 34               86, 28                118, 40               69, 21
tspc16    ratio m64 / m50, from start                           fails                 16 / 16, 16-16        16 / 16, 16-16        16 / 16, 16-16
tspc16    duty (%), delay (ps) m64                              fails                 51.2, 347             52.2, 516             51.1, 276
tspc16    supply m64 (uA)                                       fails                 113                   104                   124
tspc2     worst duty (%), delay (ps)                            49.4, 282             49.6, 191             49.4, 292             49.7, 151
vco       m64 range, code 31 at 0.2 V to code 0 at 1.0 V (GHz)  5.60-6.90             5.77-6.98             6.08-7.31             5.56-6.78
vco       m50 range (GHz)                                       4.44-5.38             4.54-5.45             4.77-5.67             4.39-5.31
vco       start-up gain code 31, m64 / m50                      1.97 / 2.40           1.77 / 2.18           1.71 / 2.15           2.35 / 2.75
tank      m64 tuning below / above 6.4 GHz (%)                  13.15 / 6.53          10.52 / 7.74          5.74 / 12.97          13.84 / 4.62
tank      m50 tuning below / above 5.0 GHz (%)                  12.01 / 6.31          9.91 / 7.76           5.50 / 12.04          12.96 / 4.95
tank      code overlap m64 / m50 (%)                            95 / 126              153 / 146             150 / 147             113 / 124
tank      start-up gain m64 / m50                               1.93 / 2.34           1.75 / 2.14           1.68 / 2.10           2.31 / 2.69
tank      Kvco spread m64 / m50 (%)                             48.9 / 42.2           25.8 / 20.5           27.7 / 20.6           22.9 / 22.8
freerun   started, frequency (GHz)                              fails                 1, 6.21               1, 6.53               1, 6.07
freerun   swing (V), fdiv transitions                           fails                 1.10, 5               1.14, 5               0.84, 5
========  ====================================================  ====================  ====================  ====================  ====================

The block benches of mlc_vco, mlc_cp and the tank bench take their bias from ideal 20 uA sources, so
their figures do not include the bias cell's own spread. Only the free run uses mlc_bias.

Failures and misses
-------------------

The whole loop has no operating point at slow_cold. ``freerun`` and ``tspc16`` both stop there with
"Transient op failed, timestep too small", so that corner has no free-run figures and no divider
figures. The .ic on mlc_tspc16's flip-flop outputs in the loop deck did give the deck its operating
point with mlc_pfd as it was before its reset delay (free run started at 6.13 GHz with 0.55 V swing,
``build/runs/lockdet_helper/freerun_oldpfd``). By the time of this run mlc_pfd had gained the reset
delay (two l=0.3u inverters), and with it the operating point fails again, with the new lock detector
and with its first cut alike. The block bench of mlc_tspc16 has no .ic and fails as described in
``doc/notes/slow-cold-op.md``.

The tank misses both upper tuning rows at fast_wcs. With fast devices at -40 C and wcs passives the
oscillator reaches only 4.62 % above 6.4 GHz and 4.95 % above 5.0 GHz, against at least 5 %. The same
figures are 12.5 % and 12.0 % at fast_cold (bcs passives) and 7.4 % and 7.3 % at slow_hot, so it is
the wcs capacitance that pulls the range down. The lower tuning, overlap and start-up rows hold at
every crossing, the closest being 5.74 % and 5.50 % below at slow_bcs. The Kvco spread over the force
taps is 48.9 % (m64) and 42.2 % (m50) at slow_cold, against 19 % and 24 % at typical, which is still
an open item (``kvco_flatness`` in ``signoff/pending``).

The injection delay line misses its step limit at slow_cold. The step from code 0 to code 1 is
4.20 ps and the mean step 3.37 ps, against less than 3.7 ps a step, which the line was sized to meet
at slow_hot (3.66 ps largest there). The wcs rppd and -40 C make the line slower still than at slow_hot
(span 427 ps against 371 ps). Only codes 0, 1, 64 and 127 are run by the block bench, so the largest
step over all codes at this corner is not known, and it is at least 4.20 ps.

The rest ran, and these figures move well away from the sign-off corners:

* mlc_bias gives ib_vco of 12.8 uA at slow_cold and 14.9 uA at fast_wcs, against 20.0, 23.3 and
  19.4 uA at typical, slow_hot and fast_cold. It falls with wcs rppd at -40 C. What that does to
  the oscillator's start-up was not run, because the oscillator and tank benches use an ideal bias.
  At fast_wcs the free run started with 0.84 V of swing.
* mlc_cml2cmos at slow_cold gives a duty of 45.4 % at 3.2 GHz, and 34.3 % with the slow_hot input
  level (44.0 % at slow_hot). The first TSPC stage still toggles at 1.6 GHz.
* mlc_cp at code 63 is 43 to 56 % apart between up and down over 0.2 to 1.0 V at the three 1.14 V
  crossings, as at slow_hot (57 %), and code 32 is 17.7 % apart at slow_bcs (16 % at slow_hot).
  Its static phase offset at 0.6 V, with this bench's kit-cell model of the PFD, is -43.2 ps at
  slow_cold, -38.1 ps at slow_bcs and -86.0 ps at fast_wcs. ``doc/notes/cp.md`` holds this bench's
  sign-off corner figures only for the previous switch drivers, so there is no like figure of the
  current pump to set against them. The frozen pump drifts 522 uV in 1 us at fast_hot_low, against
  3 to 15 uV at the sign-off corners.
* At slow_bcs the divider's swing at 6.4 GHz is 0.331 V (0.353 V at slow_hot) and the drivers'
  far-end amplitude 285 mV (338 mV at slow_hot). At slow_cold the lowest pre-driver tail in the
  divider bench is 0.197 V (0.24 V at slow_hot).

mlc_lockdet keeps its window inside half a 6.4 GHz period (78 ps) at every crossing, the widest being
-57.7 / +65.6 ps at slow_bcs.
