Calibration and lock logic
==========================

The logic in rtl/ starts the clock multiplier up, trims it and watches its lock. It runs on
clk_logic (fref / 2, 100 MHz in m64 and 78.125 MHz in m50) and is reset asynchronously by rst_n.
The top module mlc_logic holds the register block (mlc_regs), the sequencer (mlc_seq), the fdiv
counter (mlc_counter) and two-flop synchronisers (mlc_sync) for ``early`` and ``in_window``.
Every window and wait below is in clk_logic cycles and is set once, in model/calibration.py, whose
values the RTL repeats. In lock fdiv runs at twice clk_logic, so a window of W cycles targets 2 W
counts.

The counter is clocked by fdiv. The sequencer opens and closes its window through a two-flop
synchroniser in the fdiv domain and reads the frozen count five cycles after the window closes.

Cold start
----------

Writing 1 to the start bit of the control register starts a cold start from any state.

====== ========= ======== ================ ==========================================================
State  Injection Pump     vctrl            Ends when
====== ========= ======== ================ ==========================================================
bias   off       off      0.5 vdd          200 cycles
band   off       off      0.5 vdd          five binary steps (256, 256, 256, 1024, 1024 cycles, 8
                                           cycles settling each), then the neighbour compare
kvco   off       off      0.25, 0.75 vdd   two counts (3072 cycles in m64, 2304 in m50, after 672 /
                                           528 cycles settling), reach check, icp set
pll    off       on       loop             1024 cycles in m64, 800 in m50
align  on        frozen   held             seven binary steps on ``early``, then the period search
locked on        on       loop             lock after a count within +-1 and 64 in-window samples
====== ========= ======== ================ ==========================================================

A higher band code adds capacitance, so the band search keeps a bit while the count is still at or
above target. The last step has counted one of the chosen code and the code above it over 1024
cycles, and the other is then counted over 1024 cycles, the nearer kept. A target 0.9 of a bank
step above a code therefore ends on the code above it, not a full step away.

In the kvco state the taps give counts N(0.25) and N(0.75) and dN = N(0.75) - N(0.25). A dN under
30 fails. The target count must lie between the two tap counts with dN / 8 of margin inside either
end, which says by counts that the PLL will settle inside the force-tap window. When it does not,
the neighbouring code on the side of the target is tried once. The pump code is then
icp = round(K / dN), clamped to 20..63, computed as floor((2K + dN) / 2dN) one quotient bit a cycle.

K sets the tracking loop (injection off) to 1 MHz unity gain, from the exact open-loop gain of
model/loop.py. With the taps at 0.25 and 0.75 vdd, Kvco = 32 dN / (T 0.5 vdd) for a count window
T, and the code is icp_for(1 MHz, Kvco) / I_unit with I_unit = 3.37 uA. Because icp_for goes as
1 / Kvco, the product K = code x dN does not depend on Kvco. We evaluate it at vdd = 1.2 V. On
silicon vdd cancels, because both the unit current and the tap voltages scale with it. K is 1821
in m64 and 1748 in m50.

loop_en rises on entry to the pll state and releases the PFD's reset. cp_en follows cp_req through
two flops clocked on falling fdiv edges. In lock fdiv falls half a reference period away from the
PFD's edges, so cp_en rises after the first reference edge's PFD reset has ended, with up and dn
both low, and the first pulse the pump passes is a whole one. A cp_en that rose on a reference
edge passed the tail of the dn pulse that the divider's edges set before it, about 16 fC. The freeze
for the alignment and its end are retimed the same way. Before lock fdiv's falling edge can fall
inside a PFD pulse, which only matters in the first cycle of the pll state, where the loop is far
from lock anyway.

Alignment
---------

With the pump frozen and injection on, fdiv follows the injection instant, so the sign of the
arbiter's ``early`` is monotonic in inj_dly as long as inj_dly moves in small steps. The binary
search looks for the smallest code at which ``early`` is 0. It moves inj_dly in sub-steps of at
most 8 codes with 16 cycles of settling after each, and votes ``early`` over 15 samples. A result
of 0, or of 127 with ``early`` still 1, is no sign change and fails.

The search then records the code distance of one oscillator period. From the aligned code it moves
inj_dly out by H - 4 codes in sub-steps, jumps back by H in one step and votes. The oscillator
slips to the next equilibrium when H is over half a period, which flips the vote. A 6-bit binary
search on H gives the half period, and the period is 2 H + 1 codes. Each trial is undone by the
reverse jump and sub-steps, so the oscillator ends on its first equilibrium.

Realignment and loss of lock
----------------------------

In settled lock the pump holds fdiv at its own zero whatever the injection timing, so ``early``
read with the pump frozen says nothing about the injection. Every 8192 cycles of lock (when
realign is enabled) the sequencer therefore runs the pll state again with injection off, then
freezes the pump, turns injection on and steps inj_dly one code at a time until ``early`` changes,
for at most 12 codes. A step past either end of the line wraps by the recorded period. lock stays
asserted through a planned realignment, and the count and window checks pause until it ends.

Loss of lock is reported when a 256-cycle count leaves +-1 of its target or when ``in_window``
(from mlc_lockdet) is 0 for 8 consecutive samples. lock falls, loss_of_lock is set and held, and
the block realigns from the pll state and waits for lock again. The band code of the cold start is
kept, so a realignment cannot follow a temperature move that takes the rate beyond that code's reach,
and only a new start picks the band again. loss_of_lock is set at most 12
cycles after the first of the 8 out-of-window samples reaches the pin: two synchroniser flops, the
8 samples, the lock register and the sticky bit.

The logic sees the phase only through these counts and through ``in_window`` and ``early``, both
sampled at fref / 2. A rule on the oscillator edge itself, such as an error of half an oscillator
period (78 ps in m64), cannot be checked here. What the logic does see is a slip. Each slip past
the injection's lock range moves fdiv by a whole oscillator period, which takes it out of the
window for many samples. The count hardly moves, because an offset of 3 MHz in m50 changes a
256-cycle count by only 0.3, so a slip is caught by ``in_window``.

Calibration failure
-------------------

cal_fail is set when dN is under 30, when the reach check fails after its retry (or the band
search ended at code 0 or 31 with no neighbour left), when the alignment finds no sign change, or
when a realignment takes more than 12 codes. The block then stays in its safe state: PLL mode at
the best code (pump on, loop_en on, forces off), injection off, until the next start. After a
failed reach or dN check the best code is the band search's code, even when its neighbour was
tried, and otherwise it is the code in use.

Reset
-----

rst_n is asynchronous and every output takes its reset value as soon as it falls, without a clock.
The block then idles until the start bit is written again.

=========================================== ==============================================
Output                                      Reset value
=========================================== ==============================================
band, icp, inj_dly                          16, 32, 64
vforce, state, reg_rdata                    0
cp_en, inj_en, loop_en, bias_en             0
lock, loss_of_lock, cal_fail                0
tap_on, width_sel                           1 (the mode bit resets to m64)
=========================================== ==============================================

Registers
---------

The port is synchronous to clk_logic: a write takes effect at the clock edge with reg_we high, and
read data appears on reg_rdata the cycle after the address.

======= ============================================== ===== =========== ======
Address Field                                          Width Reset       Access
======= ============================================== ===== =========== ======
0x0     [0] start (write 1 starts, 0 stops and idles)   8    0x06        rw
        [1] mode (1 = m64), [2] realign enable,
        [4] band, [5] icp, [6] inj_dly, [7] vforce
        override enables, [3] reads 0
0x1     band override, reads the band in use            5    16          rw
0x2     icp override, reads the icp in use              6    32          rw
0x3     inj_dly override, reads inj_dly in use          7    64          rw
0x4     vforce override, reads vforce in use            2    0           rw
0x5     K for m64, bits 7:0                             8    1821 (K64)  rw
0x6     K for m64, bits 11:8                            4                rw
0x7     K for m50, bits 7:0                             8    1748 (K50)  rw
0x8     K for m50, bits 11:8                            4                rw
0x9     last count, bits 7:0                            8    0           ro
0xa     last count, bits 15:8                           8    0           ro
0xb     dN, held at 255 above it                        8    0           ro
0xc     [2:0] state, [3] lock, [4] loss of lock         8    0           ro, bit 4
        (write 1 clears), [5] cal_fail, [7:6] fail                       w1c
        reason (0 reach, 1 dN, 2 align, 3 realign)
0xd     period in inj_dly codes                         7    0           ro
0xe-f   reserved, read 0                                8    0           ro
======= ============================================== ===== =========== ======

Bits above a field's width are ignored on write. An icp override below 20 is clamped to 20, the
floor of the trim. An override takes the output from the sequencer while its enable is set, so it
is meant for test and bring-up.

Testbench
---------

``python3 benches/logic.py`` builds the RTL with Icarus into build/runs/logic/ (or $SIGNOFF_DIR)
and runs each case under cocotb around model/plant.py, with a corner's parameters from
tests/cases/logic/. The plant's tuning comes from the tank bench's schematic runs at each corner.
Beta, delay step, fixed delay, lock point and arbiter offset are typed-in estimates, and a corner
may add a pump offset (``pump_offset_ps``, the lag of fdiv behind the reference at zero net pump
charge). The divider in the plant counts edges, so an injection pull that moves the phase back
across an fdiv edge does not give that edge again. A case may change a corner's delay step, beta,
pump offset or tuning, as its row below says. The bench then runs the reset test, which counts
unknown outputs during and after reset. ``--case NAME`` runs one case. cocotb's random seed is
fixed in the runner, and the whole bench takes about 3 minutes on one core.

A case passes only when every check in its row holds, and a failed run prints the checks it
missed.

==================== =====================================================================
Case                 Checks
==================== =====================================================================
cold_<mode>_<corner> lock within 200 us, injection timing error within one delay step
beyond_reach         reference 12 % high: cal_fail (reach), safe state, injection off
step_0p9             target 0.9 of a bank step above a code: lock on the nearer code
kvco_retry           target 0.4 of a step above code 13 with code 13's upper taps pulled in:
                     code 12 tried next, lock within 250 us (the retry adds two counts)
kvco_no_reach        as kvco_retry with code 12's lower taps pulled in too: cal_fail
                     (reach) after the retry, safe state on code 13
delay_step_2p8       2.8 ps delay step and a 50 ps pump offset, so fdiv is 50 ps late when
                     alignment starts: binary search in sub-steps of at most 8 codes, no
                     other move over 8 codes outside the period jumps, aligned code within
                     one step of the arbiter's zero
delay_slow_10pct     delay step 10 % longer 2 us after lock: the planned realignment runs
                     the pll state with the pump on and injection off for the full wait,
                     then searches with the pump frozen, lock held throughout, timing error
                     within one step at the end
slip_3mhz_m50        beta 0.1 and, 2 us after lock, the oscillator held 3 MHz above 32 fref:
                     loss_of_lock within 12 cycles of the first of 8 out-of-window samples,
                     lock never asserted again
reset_in_<state>     rst_n for 8 cycles in the middle of each state (idle, bias, band, kvco,
                     pll, align, locked, fail): reset values at once, through reset and after
                     release, then lock within 200 us of the next start and timing error
                     within one step
==================== =====================================================================

reset_in_fail reaches the fail state with the reference 12 % high and puts it right while the
block is held in reset. The 50 ps pump offset of delay_step_2p8 is more than the injection holds
once the pump runs again, so that case loses lock shortly after locking. Its checks cover the
alignment only.
