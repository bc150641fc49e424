# Test cases written by the project

| File | What it is | Written by |
|---|---|---|
| params_typ.json | the loop model's block parameters at typical, with the unit charges onto the cell and onto cal_cap from the gain testbench | model/bench.py in the stand-in bench, run "standin typ 2026-12-23c" (`signoff sim signoff/jewelo.toml standin --corner typ`) |
