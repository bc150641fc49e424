# Test cases written by the project

| File | What it is | Written by |
|---|---|---|
| params_typ.json | the loop model's block parameters at typical, with the unit charges onto the cell and onto cal_cap from the gain testbench | model/bench.py in the stand-in bench, run "standin typ 2026-12-23c" (`signoff sim signoff/jewelo.toml standin --corner typ`) |
| mismatch/ | four loop runs as signoff lays them out (run.log and cells.spice of each): dies 1 and 2 at 0 and +10 nA, three finished with known estimates and one stopped with "timestep too small" after its calibration | written by hand for tests/test_mismatch_table.py, in the form of the loop testbench's logs |
