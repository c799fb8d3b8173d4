# Pump start in the lock runs

The lock decks release the PFD's reset (loop_en) 1 ns into the run, long before the first reference
edge, so the free runs are the lock run itself up to that edge. The divider's edges in between leave
dn set. cp_en used to rise on the first reference edge itself, as the logic raised it on the falling
clk_logic edge, which is a reference edge. dn was then still set, up came only after the reference
buffer's delay, and the reset cleared both about 0.6 ns after the edge. About 180 ps of dn at the
code current, some 16 fC, reached vctrl in the first cycle. At m64 slow_hot that moved vctrl by 7 mV,
and the voltage across the filter's R then relaxed with R C1 C2 / (C1 + C2), 37.6 ns.

## Fix

The logic now passes cp_req to cp_en through two flops clocked on falling fdiv edges (`rtl/mlc_logic.sv`).
In lock fdiv falls half a reference period from the PFD's edges, so cp_en changes only while up and
dn are both low, and the pump's first pulse is a whole one. Every deck does the same: cp_en rises half
a reference period after the first reference edge (`loop.enables`). The logic bench gave the same
figures in all 21 cases as before the change.

## Effect on the whole-transistor runs

Whole-transistor runs from the 90 degree step (`make lock`, run folders
`build/runs/loop64/typical` and `slow_hot`, schematic), against the runs with the old start:

| figure | m64 typical, old | m64 typical, clean | m64 slow_hot, old | m64 slow_hot, clean |
|---|---|---|---|---|
| lock / held (cycles) | 13 / 72 | 15 / 70 | 52 / 33 | 21 / 64 |
| spur (dBc) | -40.3 | -40.2 | -42.9 (split run) | -41.4 |
| net pump current, cycles 40 to 85 (nA) | about -12 | -25.1 | not read | -76.4 |
| mean fdiv lag, cycles 40 to 85 (ps) | -0.6 | -0.78 | not read | -2.51 |

The old figures are from the sign-off run of commit bc39b98 (typical) and `make locks` of commit
f468476 (slow_hot). The slow_hot lock of 52 cycles came from the start kick, not from the loop: with a
clean start the same presets lock in 21.

The rest runs (`doc/lock-runs.rst`) still carry more charge in their first ten cycles than their lag
explains: about -7 fC at m64 typical (-173 nA over those cycles, against about -29 nA from the lag),
and -3 to -7 fC at most other corners. That charge was not traced. The pump's cascodes, which droop
while it is parked and return charge at the next switch change (`pump-offset.md`), are one candidate.
Windows that give a figure start at cycle 40 where the run allows it.
