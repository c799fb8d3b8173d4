# Logic bench: the delay, slip, reset and reach cases

These came up when the cases of `benches/logic.py` for the delay step, the slipping oscillator, a
reset in every state and the kvco reach check were added. Figures are from the bench at typical
unless a case says otherwise.

## Safe state on the retried code

kvco_no_reach ended in the safe state on band 12, the neighbour tried by the retry, and not on
band 13, which the band search had chosen. The retry overwrote the sequencer's code, and the fail
state drove the band from it. We now keep the band search's result in its own register (best),
and a failed reach or dN check parks on it. The case passes with band 13.

## fdiv given twice by the plant

In delay_slow_10pct, vctrl fell from 0.60 V to 0.17 V within 0.2 us and went on to -1.2 V
about 9.6 us after the delay line slowed, just as the pump brought fdiv back onto the reference.
Lock was lost and never came back. The plant scheduled fdiv at the next crossing of a multiple of
32 by the oscillator phase. With fdiv within a few ps of the reference, the injection pull at the
reference edge moved the phase back across the multiple whose edge had just been given, so the
same edge came a second time. The detector then saw fdiv a whole period before the next reference
edge and the pump ran down for 5 ns. The plant now counts fdiv edges and waits for the next
multiple of 32 after the last edge it gave. The case then passes, and the cold cases are
unchanged.

## A 50 ps pump offset loses lock after alignment (open)

delay_step_2p8 aligns as it should. fdiv is 50 ps late when alignment starts, the binary search
moves at most 8 codes at a time, and it ends on inj_dly 68, 1.4 ps from the arbiter's zero. Lock
is asserted at 147.7 us. Once the pump runs again it pulls fdiv towards its own zero, 50 ps late,
and fdiv drifts from +10 ps to +42 ps within 3 us. At beta 0.18 the injection cannot hold that
offset (it is 0.32 of an oscillator period), so the oscillator slips and lock is lost before
148.5 us. The logic cannot correct this, because a pump offset that large is more than the
injection can hold. It has to come down at the pump (see pump-offset.md). The case checks the
alignment only and reports that lock was not held.

## Lock time with a kvco retry (open)

kvco_retry locks in 221 us, because the retry repeats both tap counts. The model gives 229 us in
m64 and 244 us in m50, so a cold start with a retry cannot meet the 200 us of a plain cold start.
The case allows 250 us. Whether the 200 us limit has to cover a retry is not settled. If it does,
the kvco windows must get shorter.
