# mlc_pfd

The detector is two dynamic flip-flops with one reset. In each half a node (r_x, d_x) precharges while its input is low, and the rising edge pulls the state node (r_s, d_s) low, which the output inverter turns into up or dn. The state holds until the reset pulls the precharged node low. The reset is rst = NAND(NAND(up, dn), en), so it fires when both outputs are high and is held while en is low. The first NAND has its inputs swapped between two parallel stacks, so neither half sees the faster pin. Two inverters of l=0.3u sit between the first NAND and the reset gate. They add about 190 ps, which sets the shortest pulse near 430 ps at typical, so every switch gate in mlc_cp completes its swing within the shortest pulse. en enters the reset gate after the delay, so en = 0 still resets both halves at once.

| port | use |
|---|---|
| ref_buf, fdiv | inputs, rising edges compared |
| en | 0 holds both halves reset (up = dn = 0) |
| up, dn | outputs to mlc_cp, active high |

en also sets the state at the operating point, so a run that starts with en low starts with both outputs low. The logic raises en half a reference period before the first reference edge it hands over, while ref_buf is low. If fdiv is high when en rises, the divider half precharges only after fdiv falls, so no partial pulse is produced.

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
