Calibration and lock logic
==========================

The logic is not built yet. This page holds the rules that its RTL and its bench must follow, so that
they are settled before the first line of SystemVerilog is written.

The logic runs on clk_logic (fref / 2) and is reset asynchronously. Its counter is clocked by fdiv and
is opened and closed through a two-flop synchroniser, and the frozen count is read four cycles after
the window closes. A cold start steps through the states below.

======== ========= ====== ================== =================================================
State    Injection Pump   vctrl              Ends when
======== ========= ====== ================== =================================================
bias     off       off    0.5 vdd            2 us
band     off       off    0.5 vdd            five binary steps, then the code against its
                                             neighbour over 1024 cycles, the nearer kept
kvco     off       off    0.25, 0.75 vdd     two counts with dN of 30 or more, icp set
pll      off       on     loop               10 us, vctrl checked inside the force-tap window
align    on        frozen held               seven binary steps on ``early`` from mlc_bbpd
locked   on        on     loop               loss of lock (see below)
======== ========= ====== ================== =================================================

Alignment
---------

The search moves to each new inj_dly code in sub-steps of at most 8 codes and lets the injection
settle for a few 1/beta reference cycles after each. A jump of more than half an oscillator period
makes the oscillator slip to the next equilibrium, after which no later step can find the sign
change. The search records the code distance of one oscillator period so that a later move can wrap
at either end of the line.

Tracking while locked
---------------------

The injection timing drifts with temperature after alignment, by about 16 ps from -40 to 125 C. In
the locked state the logic therefore freezes the pump at regular intervals for a few 1/beta cycles,
reads ``early`` and moves inj_dly by one code towards balance, wrapping by the stored period at the
ends of the line.

Lock and loss of lock
---------------------

A frequency count alone can't see a slipping oscillator: a slip rate of a few MHz is under one count
of fdiv in the detection window. Lock therefore also needs a phase window: fdiv must fall within half
an oscillator period of every reference edge. Loss of lock is reported when fdiv stays outside the
window for a number of consecutive reference cycles, or when the count leaves +-1 of its target.

Calibration failure
-------------------

cal_fail is set, and the block left in the pll state at the best code, when the target lies beyond
the varactor's reach of the chosen code, when dN is too small, when vctrl settles outside the
force-tap window after one retry on the neighbouring code, or when no sign change of ``early`` is
found.
