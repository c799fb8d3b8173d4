# Design notes

Each note records one design failure or one attempt at a missed limit, with its cause and fix. No
block is drawn yet, so every circuit figure in these notes comes from a schematic simulation, with kit
junction areas and estimated wire loads. The logic's figures come from the logic bench in Icarus
around the model (`benches/logic.py`). Each note names the bench that made its figures, a deck in
`benches/blocks/` or one of `benches/tank.py`, `benches/injection.py` and `benches/lock.py`.
