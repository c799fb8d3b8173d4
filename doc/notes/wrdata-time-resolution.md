# Points that share a printed time

The model bench at typical, with the beta multiplier's resistor in rppd and rsil, stopped in its m50
noise runs with "osc.txt: time does not increase" (hand run, preset vctrl 0.641 V). The kicked
oscillator deck of `benches/noise.py` had printed six points at 1.208075e-08 s in a row: after a
breakpoint ngspice restarts with steps far below the ten digits that wrdata prints, and the values in
those rows still move. `measure.read_columns` now keeps the last of the points that share a printed
time and still fails on time that runs backwards (`tests/cases/measure/repeated_time.txt`,
`backwards.txt`). Runs whose files had no such points read the same as before.
