# mlc_pfd

The detector is two dynamic flip-flops with one reset. In each half a node (r_x, d_x) precharges while its input is low, and the rising edge pulls the state node (r_s, d_s) low, which the output inverter turns into up or dn. The state holds until the reset pulls the precharged node low. The reset is rst = NAND(NAND(up, dn), en), so it fires when both outputs are high and is held while en is low. The first NAND has its inputs swapped between two parallel stacks, so neither half sees the faster pin. Two inverters of l=0.3u sit between the first NAND and the reset gate. They add about 190 ps, which sets the shortest pulse near 430 ps at typical, so every switch gate in mlc_cp completes its swing within the shortest pulse. en enters the reset gate after the delay, so en = 0 still resets both halves at once.

| port | use |
|---|---|
| ref_buf, fdiv | inputs, rising edges compared |
| en | 0 holds both halves reset (up = dn = 0) |
| up, dn | outputs to mlc_cp, active high |

en also sets the state at the operating point, so a run that starts with en low starts with both outputs low. If fdiv is high when en rises, the divider half precharges only after fdiv falls, so no partial pulse is produced. The lock bench raises en 1 ns into the run, so that its free runs are the lock run itself up to the first reference edge, and holds the pump parked (cp_en low) until half a reference period after that edge. The divider's edges before it leave dn set, and the edge's own reset clears it, so the pump starts with up and dn both low (`pump-start.md`).

The dynamic nodes hold for at most half a reference period (3.2 ns in m50).

## Results

Figures with the pump attached come from benches/pump.py, and doc/notes/pump-offset.md records them. The previous design from kit flip-flops gave a shortest pulse of 208 / 294 / 151 ps (typical / slow_hot / fast_cold).

| figure | typical | fast_cold |
|---|---|---|
| shortest pulse at the pump inputs, without the reset delay (ps) | 225 | not run |
| shortest pulse at the pump inputs (ps) | 430 | 310 |
| shortest pulse, benches/blocks/pfd.sp (ps) | 440 | not run |
| width gain near zero lag, benches/blocks/pfd.sp | 0.992 | not run |

Without the delay the pump turned the 225 ps pulses into runts at its park switch gates, and the pump gain rose to 1.7 to 2.7 times the code current. benches/blocks/pfd.sp was run at typical only (`build/runs/pump_helper/block_pfd`).

## Previous design: kit flip-flops

The first loop used the detector below. It is kept here for its failures, which set the shortest
pulse that the pump was then tuned for.

The detector is two sg13g2_dfrbp_1 flip-flops with D tied high, clocked by ref_buf and fdiv. A NAND of the two Q outputs, delayed by four inverters, drives RESET_B of both. The outputs do not come from Q directly. Each one is the flip-flop's Q_N through an inverter, gated by the delayed reset in a NAND and buffered by an inverter into the pump.

### Plain flip-flop PFD

The first cut took up and dn from Q and reset through RESET_B alone, with two inverters in the reset path. Its transfer was linear (gain 1.00 through zero) but the shortest up and dn pulses were 439 ps at typical. The kit flip-flop takes about 220 ps from CLK to Q and 280 ps from RESET_B to Q. Both pump currents then flow for that long in every cycle, so each 1 % of up and down mismatch costs about 4.4 ps of static phase offset.

Gating the outputs with the reset signal ends the pulses without waiting for the flip-flops to clear. The flip-flops still get a reset pulse longer than their own reset time, because RESET_B is released only after a Q has fallen.

### Gating attempts

| version | shortest pulse | gain near zero | peak | what was wrong |
|---|---|---|---|---|
| sg13g2_nor2_1 of Q_N and reset | 71 ps | 1.12 | 0.60 vdd | the series PMOS of the NOR rises slowly on the weak Q_N output, so short pulses never reach the rail |
| NAND of Q and reset, reset NAND also on Q | 161 ps | 1.18 | 1.03 vdd | the late Q is loaded by the reset NAND while that NAND switches, so the late pulse starts later than the early one |
| outputs from Q_N, two inverters of delay | 157 ps | 1.12 | 1.03 vdd | the outputs had not settled when they ended, so the end of a short pulse came about 1 ps early |
| outputs from Q_N, four inverters of delay | 208 ps | 1.02 | 1.03 vdd | kept |

Gain here is the change of the up minus dn area (in ps of full-rail pulse) per ps of phase error, taken at plus and minus 1 ps. With two inverters the short pulse ended while its nodes were still tens of mV from the rail. Longer pulses removed that memory, at 1.02 with four inverters and 1.015 with six.

### Result

| corner | shortest pulse | gain near zero | gain at 50 ps | static offset | supply current |
|---|---|---|---|---|---|
| typical | 208 ps | 1.024 | 1.012 | 0.004 ps | 55 uA |
| slow_hot | 294 ps | 1.023 | 1.015 | 0.004 ps | 52 uA |
| fast_cold | 151 ps | 1.025 | 1.009 | 0.003 ps | 60 uA |

The shortest pulse stays well above the 50 to 100 ps that a pump would like, so its up and down currents must match to about 1 % for a static phase offset of 2 ps.

The bench steps at 1 ps at most. With 2 ps, ngspice stops with a time step too small at phase errors of plus and minus 5 ps, where the two source breakpoints fall 5 ps apart.
