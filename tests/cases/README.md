# Test cases written by the project

| File | What it is | Written by |
|---|---|---|
| params_typ.json | the loop model's block parameters at typical | model/bench.py in the model bench, run "model typ 2026-12-23" (`signoff sim signoff/jewelo.toml model --corner typ`) |
