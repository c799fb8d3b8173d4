# Oscillator bias settling

## What failed

In the first whole-loop runs the free-running period kept shrinking for tens of nanoseconds after
start-up (156.52 ps at 1 to 2 ns, 156.15 ps at 7 to 8 ns), so a control voltage preset from a short
run was 0.2 % off by the time the lock run reached its reference edges. That is about 13 MHz, almost
three times the injection's lock range at beta 0.15. The oscillator alone showed the same drift, with
the core current falling from 4.08 to 3.84 mA and the period from 152.71 to 152.39 ps over 40 ns.

## Cause

The tail gates (about 1.6 pF) hung on the 20 uA diode, a 5 kOhm node with a time constant near 10 ns.
The start-up swing on the tail kicked that node by 8 mV through the tails' gate-drain capacitance, and
it then crept back.

## Fix

The 20 uA input is now mirrored up to 100 uA through a PMOS pair and a second diode drives the tail
gates, so the node is 0.5 kOhm and settles in about 3 ns. The period is within 13 ppm of its final
value 12 ns after start-up (oscillator alone, typical), and the core draws 3.93 mA. The tails were
trimmed to m 104 and 52 to hold the 3.6 mA total with the new diode. The lock bench reads the
free-running frequency from 10 ns on.
