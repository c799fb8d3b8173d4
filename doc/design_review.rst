Design review
=============

The plan was reviewed before design work started, and then a second time by reading it against the
specification. Each finding below has a failing case that was worked through by hand. The table keeps
the case, how bad it is, what we changed, and which run or test covers it. "Later" names the part of the
work that will bring the covering run; until then the row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The coil's centre tap holds every coil node at vdd, so an NMOS tap switch with its gate at vdd
       has Vgs = 0 and never turns on. The 6.4 GHz mode would then run in the 5 GHz band.
     - high
     - The switch sits between two series cap_cmim, its source and drain pulled to vss (on) or vdd
       (off) through rppd. The coupling capacitors and their bottom plates are part of the resonator
       model in ``sizing/resonator.py``.
     - tank bench: tune64 rows, startup64, and the switch's Vgs - Vth and on-resistance it prints.
   * - R2
     - A conductance pulse across the tank pulls the phase as sin 2e, which is zero at the 90 degree
       start of the lock bench, and its sign flips over the delay cells' corner spread.
     - high
     - Current injection through an NMOS pair (``mlc_inj``) with a switched tail and a pulse near
       half an oscillator period, so the pull goes as beta sin e with beta between 0.1 and 0.25.
     - ``benches/injection.py`` (per-pulse transfer at 24 phase errors, printed by loop64); lock rows.
   * - R3
     - Five binary steps can end a full bank step from the target, beyond the varactor's reach, and
       cal_fail never rises.
     - high
     - Neighbour comparison over 1024 cycles after the search; varactor reach of at least two steps
       at slow_hot; cal_fail from the reach and the force-tap window.
     - tank bench prints the reach of every code it measures, and of every code with --curves (make curves). Later: logic bench case 0.9 of a step above a code.
   * - R4
     - A 6-bit delay of 4 ps a step spans less than the 5.0 GHz period at fast_cold, and a step is
       over 5 ps at slow_hot.
     - high
     - inj_dly has 7 bits of about 2.5 ps; alignment records the code distance of one period.
     - loop64 prints the span and step of the delay line. Later: logic bench wrap case.
   * - R5
     - Aligning with the pump running reads balanced right after injection is enabled, and a proper
       search would take over 100 us.
     - high
     - Align with the pump frozen, on the sign of the arbiter ``mlc_bbpd`` on the PFD's own inputs.
     - loop64 prints the pump's static phase offset. Later: bbpd offset under mismatch, logic bench.
   * - R6
     - A 100-cycle transistor run from a control voltage 5 mV off still drifts at its end, so the lock
       row would test the preset rather than the loop.
     - high
     - Presets are found at each corner from that corner's block runs and printed with their
       free-running offset.
     - loop64 prints the presets and the free-running offset. Later: the model's settling in lock.
   * - R7
     - ``mlc_cml2cmos`` loads only I, which delays it by up to about 2 ps.
     - medium
     - A matched dummy converter input on Q inside ``mlc_qdiv``.
     - Later: the qdiv bench rows and the drawn block's extracted bench.
   * - R8
     - The simple bandwidth formula ignores C2 and the zero, so the trimmed bandwidth sits 5 % low,
       and the budget missed the R C1 spread.
     - medium
     - K from the exact open-loop gain, a 6-bit pump code, force taps at 0.25 and 0.75 vdd.
     - Later: the model's bandwidth and margin rows.
   * - R9
     - In lock the tracking loop is type I with a crossover of 25 to 160 kHz, so "bandwidth" must
       name the state it judges.
     - medium
     - The rows judge the loop with injection off, as trimmed. The model also reports the locked
       crossover and its time constant.
     - Later: the model bench.
   * - R10
     - 10 mV of supply ripple at 1 MHz gives about 7 ps, through a vss-referred control voltage and
       about 250 ps of CMOS delay in the pulse path.
     - medium (stretch)
     - Filter returned to vdd (``mlc_lpf``), pushing held to 10 MHz/V, short CMOS pulse path.
     - Later: the model's supply jitter rows.

Second review
-------------

A second reading of the plan against the specification gave five more cases. None of them was
simulated when it was raised. Each was checked against what exists now, and the answer is in the
last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Injection timing is aligned once. A part aligned at -40 C and warmed to 125 C while running
       sees the delay line slow by about 10 %, a residual of about 16 ps (about -32 dBc at beta
       0.25), and past 39 ps the pump drives the oscillator out of its lock range. Every corner
       row passes, because each run is aligned at its own corner.
     - high
     - The logic realigns while locked: it freezes the pump for a few 1/beta cycles, reads
       ``mlc_bbpd`` and moves inj_dly by one code, wrapping by the stored period at either end.
     - logic bench case delay_slow_10pct: the delay line slows by 10 % after lock, and the locked
       loop realigns without dropping lock.
   * - S2
     - The first alignment step can move the pulse by more than half an oscillator period (code 64
       to 32 at 2.8 ps a step is 89.6 ps), so the oscillator slips to the next equilibrium and no
       later step can find the sign change. cal_fail is then set on a good part.
     - high
     - The search moves to each new code in sub-steps of at most 8 codes, letting injection settle
       after each, and the cold-start budget counts that time.
     - logic bench case delay_step_2p8: 2.8 ps a step with fdiv 50 ps late, where the search moves
       at most 8 codes a sub-step.
   * - S3
     - A frequency count within +-1 reports lock while the oscillator slips cycles: with beta 0.1 in
       m50 and the free-running frequency 4 MHz off, it slips at 3.1 MHz, which is 0.6 of a count in
       the 6 us window.
     - high
     - A phase-window detector on ref_buf and fdiv: lock needs fdiv within half an oscillator period
       of every reference edge, and loss of lock is reported when it stays outside.
     - logic bench case slip_3mhz_m50: beta 0.1 and a 3 MHz slip in m50, which the count alone
       passes and the phase window reports as loss of lock.
   * - S4
     - The spur is read from the last 20 of 100 cycles, long before the pump has built the frequency
       offset that balances a timing residual (time constant 2 to 7 us). With 10 ps of residual the
       run shows about -50 dBc while the settled clock gives about -36 dBc. The behavioural loop
       shows the creep: with 5 ps of residual vctrl still climbs 1.3 mV over the last 70 cycles.
     - high
     - loop64 presets vctrl where the net pump charge per cycle is zero with injection on: the
       alignment residual left by the delay step, times beta fref f_osc, is added to the free-running
       preset (balance_offset_ppm). It prints the drift of vctrl over the last 20 cycles.
     - loop64 prints vctrl_drift_khz. The balance now comes from the transfer curve at the hold
       point, with the pulse centre moved by the tank (``doc/notes/lock-point.md``), and every spur
       window's lag offset from its net pump current is gated by the bound under which it moves the
       spur by less than 1 dB (Q8).
   * - S5
     - The timing budget of 3.5 ps (2 ps pump offset, 1.5 ps arbiter offset) leaves out the delay
       step: a sign-only search ends up to one step from the crossing, and a step can be 3.7 ps at
       slow_hot, so the residual can reach 7.2 ps, about -38.7 dBc.
     - medium
     - The sum of the pump's static phase offset, the arbiter's offset and one delay step is held
       within 6 ps at every corner, which keeps the spur under -40 dBc by the plan's own scaling.
     - loop64 prints timing_residual_ps. The first pump misses it by far (its static phase
       offset with the real PFD is about 56 ps), so the case stays open as ``timing_budget`` in
       ``signoff/pending``; the arbiter's offset under mismatch comes with the bbpd bench.

Review of the first loop
------------------------

The first transistor loop was reviewed from its runs. Each case below came from a run, and the last
column names the run that now covers it. Figures that are still open stand in ``signoff/pending``
with their numbers, and the lock runs are recorded in ``doc/lock-runs.rst``. The figures in the two
tables below come from the schematic, in the sign-off run of commit f2e4594 (``.ci/run`` on a clean
clone), unless the note named beside them says otherwise. Bandwidth and margin are model figures
fed by that run's block benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the kit flip-flop PFD driving mlc_cp, zero net pump charge needed fdiv 52.6 / 90.0 /
       29.5 ps after ref_buf (typical / slow_hot / fast_cold), while the logic aligns on the arbiter,
       whose zero is near 0 ps. The pump would then hold the free-running frequency far from 32 fref.
     - high
     - mlc_pfd is now two dynamic flip-flops with one reset, an enable and a 190 ps reset delay,
       and mlc_cp drives each switch pair from its own complementary pair (attempt 2b in
       ``doc/notes/pump-offset.md``). At the trim's code and vctrl the offset is -11.1 / 2.7 / -2.6 ps
       in m64 and -0.6 / -0.5 / -2.7 ps in m50 (typical / slow_hot / fast_cold). It grows at low
       vctrl, where the parking node's follower gives way. The lock bench now aligns on the
       arbiter's zero, as the logic does, and parks vctrl where the injection balances the pump's
       offset. Attempt 3 made the follower fast enough to end the ringing about lock, but left the
       static offset (-12.6 ps at the m64 trim at typical). Attempt 4c puts the steering switches on
       the unit drains with a short cascode per branch. Its gain holds 0.96 to 1.08 of the code
       current everywhere measured, and the offset at the trims is -2.3 / -8.0 / +4.0 ps in m64 and
       -0.9 / +4.1 / +0.9 ps in m50. The arbiter is now three nand2_2 a side, with mean plus 3 sigma
       of 3.1 / 4.3 / 2.1 ps under mismatch, so the timing budget is 8.3 / 16.0 / 8.2 ps in m64 and
       6.8 / 12.1 / 5.1 ps in m50.
     - Each lock bench runs the pump at its mode's trim code and vctrl (project rows
       pump_offset, pump_gain and timing_budget of loop64 and loop50, open). Lock rows of loop64
       and loop50.
   * - L2
     - The lock run took 4.6 to 5.1 s per simulated ns with three side by side, and CI took 55 to
       96 minutes for one mode.
     - high
     - The pump bench steps at 3 ps, the arbiter's mismatch samples run once a corner in the model
       bench rather than in each lock bench, the model bench runs its two modes side by side, and .ci/run prints
       each stage's wall time. The lock transient still runs at 3.8 to 4.3 s/ns with six side by
       side, and .ci/run took 84 minutes (``doc/lock-runs.rst``). The lock run is now 85 cycles
       long (40 to lock, 40 held and 5 more), the lock bench runs its block runs side by side and
       deals the pump's lags over three decks, and the tank bench runs four decks at once. The
       sign-off run is CPU-bound. The lock bench's search runs leave the detectors and pump out, the
       runs that need no preset start with the search, transient decks use KLU, and every bench
       prints its processor time. In the sign-off run of commit fe63551 the benches took about 540
       minutes of one core (the model benches 56 to 60 each) and the sign-off stage 81 minutes up to
       its faults. All six lock benches now start in the first wave and the model bench runs at the
       lowest priority, and ``.ci/run`` of commit c14ad85 took 61 minutes (``doc/lock-runs.rst``).
       The same code went red on another machine of this kind after 101 minutes, with the model and
       logic benches starved past their time-outs. Sign-off now runs the specification's two runs
       everywhere but m64 at typical (a settling run with behavioural oscillator and dividers, and 30
       cycles on transistors started in lock), runs as many benches as cores with one ngspice run
       in each and none at low priority, and the lock and model benches find their presets from
       the loaded oscillator instead of whole-loop searches. The model bench is split into the
       specification's rows and the project's timing rows, so that the planted pump fault reruns
       only the first. ``make locks`` runs the whole-transistor run at every mode and corner. The
       sign-off run of commit a08a694 took 270 processor minutes in its benches against the 200
       aimed at, and 310 in ``.ci/run`` of commit f7126f9 with eight benches of one ngspice at once.
       The timing bench is gone: each lock bench runs the pump over nine lags and the arbiter's 20
       mismatch samples at its own presets, and the transfer, band search, arbiter and pump runs
       are cheaper. ``.ci/run`` of commit bc39b98 took 290 core-minutes in all (benches 255, the
       pump fault 27) and 3524 s, still against the 200 aimed at.
     - CI stage times and core-minutes; ``doc/lock-runs.rst``; ``doc/notes/lock-run-time.md``;
       ``doc/notes/settling-run.md``; open rows ``lock_run_time`` and ``signoff_core_minutes``.
   * - L3
     - At ss, 1.14 V, -40 C with wcs passives the whole loop had no operating point.
     - high
     - The cause is mlc_tspc16's dynamic nodes, held only by leakage while ck_cmos is static. The
       lock deck sets the divider's flip-flop outputs with .ic, as a reset would, which gave the
       deck its operating point with the PFD before its reset delay. With the reset delay the slow_cold
       free run fails again, so the case is open. A reset in the divider itself is not designed yet.
     - ``doc/notes/slow-cold-op.md``; free run at slow_cold in ``doc/crossings.rst``; open rows
       ``crossings`` and ``tspc16_reset``.
   * - L4
     - The tank bench loaded the tank with stand-ins.
     - medium
     - The tank bench carries mlc_inj, mlc_qdiv with its converter input and dummy, and the four
       drivers on their lanes. The tank moved down by about 1 %, and every tank row still holds.
     - tank rows; ``doc/notes/tank-loads.md``.
   * - L5
     - loop64 was written for one mode.
     - medium
     - ``benches/lock.py --mode m64|m50`` behind the two benches loop64 and loop50.
     - loop64 and loop50 rows.
   * - L6
     - spur64 was -37.8 dBc at typical and -37.9 dBc at fast_cold, from a loop not yet settled.
     - medium
     - Attempt 2 in ``doc/notes/spur64.md``. The run starts with vctrl where the pump's offset is
       balanced by the injection (balance_offset_ppm) and prints the drift over the last 20 cycles.
     - spur rows (open while they miss).
   * - L7
     - ``make lock`` printed nothing for an hour.
     - low
     - The lock bench prints each stage and the simulated time every 40 ns.
     - any ``make lock`` run; ``doc/notes/loop-presets.md`` has the first version's failure.
   * - L8
     - A phase window of 78 ps can't be seen by logic at fref/2.
     - medium
     - mlc_lockdet compares ref_buf and fdiv with a window of about 60 ps and hands the logic one
       in_window bit a cycle. It sits on ref_buf and fdiv in the lock deck.
     - logic bench case slip_3mhz_m50; ``benches/blocks/lockdet.sp``.
   * - L9
     - ``make test`` failed in a clean clone for want of pytest.
     - medium
     - requirements.txt pins the Python packages, every make target that runs Python installs them
       first, and .ci/run calls the same targets.
     - .ci/run on a clean clone with an empty HOME.
   * - L10
     - The operating point could leave the PFD's dn set, so the pump ran before the first reference
       edge and vctrl started 151 mV from its preset.
     - high
     - The PFD's en holds it reset at the operating point, and the pump's cp_en rises after the
       first reference edge's PFD reset (Q3). The lock bench prints vctrl at the first edge beside the same instant of a
       free run at the same presets, and fails the run when the two differ by more than 1 mV. The
       oscillator's start-up moves vctrl by about 1.5 mV through the varactor in both runs.
     - every lock run (vctrl_first_edge).

Review of the next step
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The pump's gain near zero lag was five to six times its code current, so the trimmed loop
       would sit near 4 MHz with about 40 degrees of margin.
     - high
     - The PFD's reset delay lets every switch gate finish its swing, and the gain came to 0.83 to
       0.97 of the code current at the trim's code and vctrl, within 10 % except m64 at typical
       (0.83 at 0.45 V). The model takes the measured gain at plus and minus 5 ps, and the bandwidth
       is 0.76 to 1.07 MHz with 62 degrees of margin. With this pump the lock runs rang about lock
       at typical and slow_hot. The cause was the slow follower on the pump's parking node
       (``doc/notes/lock-ringing.md``), and attempt 3 of the pump, a follower sixteen times
       stronger on a small load, removed it. With attempt 4c the gain at the trims is 0.96 to 1.07 of
       the code current at every corner, and the bandwidth 0.85 to 1.11 MHz with 62 degrees of margin.
     - model bench: bandwidth, margin and pump_gain rows (met in the sign-off run of fe63551).
   * - N2
     - In settled lock the pump holds fdiv at its own zero, so a frozen-pump read of the arbiter sees
       only the offsets, and realignment would walk the injection away.
     - high
     - Realignment runs as the cold start aligns: the pump runs with injection off until the
       frequency settles, then freezes for a short search on early.
     - logic bench case delay_slow_10pct.
   * - N3
     - The 6 ps budget was to be judged at code 32, while the trim picks codes near 20 to 48.
     - high
     - The budget is judged in each mode at the code and vctrl the trim picks at that corner.
     - loop64 and loop50 rows timing_budget64 and timing_budget50 (open).
   * - N4
     - The speed aim was set on frozen free runs, not on the lock run.
     - high
     - The lock run's own rate is measured in the sign-off run and recorded.
     - ``doc/lock-runs.rst``; open row ``lock_run_time``.
   * - N5
     - The check of vctrl inside the force-tap window can't be made on silicon.
     - medium
     - The kvco state checks by counts that the target lies between the two tap counts, dN/8 in
       from either end, and retries the neighbouring code or ends in cal_fail.
     - logic bench cases kvco_retry, kvco_no_reach, step_0p9 and beyond_reach.

Review of the loop at rest
--------------------------

The fourth review read a green sign-off run and then ran its settling decks on for 6 us and its
transistor decks on without a step, with the filter's inner node saved. The net pump current is read
from the filter's charge. Where a case was worked here, the runs are in ``doc/lock-runs.rst``
("Where the loop rests") and ``doc/notes/settling-run.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The settling run's pump did not rest where the transistor loop's does: -218 nA over cycles 40
       to 85 at m64 typical against -25 nA in the whole-transistor run from the same presets and step
       (pump zero about +11 ps against +0.6 ps), and run on for 6 us it drifted at every corner.
     - high
     - The deck's fdiv comes from mlc_tspc16's own output buffer, driven by q4 with the loop's rise
       time and a delay calibrated on the deck's first cycles, and the pulse generator drives mlc_inj.
       The gap came to 50 nA at m64 typical and 59 nA at slow_hot, against the 20 nA aimed at: about
       1.6 ps of pump zero at typical, half of it the deck's step, and at slow_hot the injection's hold
       (lag 3 ps apart, pump zeros within 0.2 ps). It stands in ``signoff/pending``.
     - every lock bench prints settling_c40_85 and, in the whole run, whole_c40_85; trials in
       ``doc/notes/settling-run.md``.
   * - Q2
     - Nothing showed where the transistor loop rests, and the pump bench's zero is not the loop's.
     - high
     - Rest runs on transistors from the lock presets, no step, 120 cycles (``make rest``, ``make -j 6
       rests``), with P_loop from cycles 40 to 120. The pump's zero now comes from one PFD and pump on
       mlc_bias with the loop's edges and loads (``pump.loop_zero``), and lies +0.16 to +0.78 ps from
       P_loop against the 0.3 ps aimed at (three attempts, pending row pump_loop_zero). The presets,
       the pump offset rows and the timing budget read it. The injection bench runs on mlc_bias, as
       the loop has it, since the split runs start at the presets' hold point
       (``doc/notes/lock-point.md``).
     - the rest table and "Presets at the loop's own pump zero" in ``doc/lock-runs.rst``;
       ``doc/notes/pump-loop-zero.md``.
   * - Q3
     - cp_en rose on the first reference edge while dn was still set from the divider's earlier
       edges, so about 16 fC reached vctrl in the first cycle.
     - medium
     - The logic retimes cp_en on falling fdiv edges, half a reference period from the PFD's edges in
       lock, and every deck raises it half a period after the first reference edge. Net pump current
       comes from charge. With the clean start the whole-transistor run at m64 slow_hot locks in 21
       cycles instead of 52.
     - logic bench (all cases as before); ``doc/notes/pump-start.md``; every lock bench's windows.
   * - Q4
     - CI took 282 core-minutes, and more benches are to come.
     - medium
     - The mended deck adds about 0.5 processor minutes a settling run and its calibration 0.2; the
       filter's small-signal run 0.05. No other bench grew.
     - .ci/run's printed core-minutes.
   * - Q5
     - benches/presets.py and benches/lock.py imported each other; S1 to S3 still said "Not built yet".
     - low
     - free_run now lives in benches/loop.py, which both use. S1 to S3 name their logic bench cases.
     - reading.
   * - Q6
     - The deck's 25 ps step was the first suspect for Q1.
     - high
     - With fdiv from an ideal source the step did not matter (-213 nA at 3.125 ps). With the buffer on
       transistors a 3.125 ps step moves the deck's pump zero by 0.8 ps, at 4.4 times the cost, which
       sign-off can't carry.
     - trial 4 in ``doc/notes/settling-run.md``.
   * - Q7
     - A rest run covers only a fraction of the loop's time constant, so only the net pump current
       shows rest.
     - high
     - P_loop = mean lag - I_net / (g Icp fref) from cycle 40 on, and each rest run prints whether its
       current decays with the model's time constant or is zero within the spread between blocks.
       Five of six decay with it, and m64 slow_hot rings by about 20 nA.
     - the rest table.
   * - Q8
     - The spur window's bound had no source.
     - medium
     - Every window prints its net pump current, the lag offset it implies, its bound
       0.122 10^(S/20) / (beta f_osc) and the margin, and the step's residue after a step. The law
       held as a bound against two pairs of transistor windows. The bench fails where a window's
       lag offset lies beyond its bound. The split runs' windows came within their bounds in the
       fourth attempt: the transistor loop starts at the presets' hold point, and the charge in lock
       is read on points the reference step has not moved, since vctrl carries the tank's ripple.
     - every lock bench's spur_window_rest_margin_ps; ``doc/notes/spur-window-rest.md``.
   * - Q9
     - The work did not fit one session or CI's budget as one piece.
     - medium
     - The deck and the rest runs first, presets and figures from rest after.
     - the order of the work in the plan.
   * - T1
     - A band chosen at one end of -40 to 125 C lay beyond the varactor's reach at the other.
     - high
     - Open: rs three quarters rsil holds every band, but the split runs' windows are off rest.
     - band_held64, band_held50, ``make held-lock``; ``doc/notes/band-held-temperature.md``.
