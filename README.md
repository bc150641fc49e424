# Jewelo

Jewelo is a self-calibrating bang-bang potentiostat for an implantable dopamine mote, in IHP SG13G2. It holds the reference electrode (RE) of a three-electrode cell 200 mV below the working electrode (WE) and turns the faradaic current into pulse counts, on about 20 nW of analog power. It is a hard block for a wirelessly powered sensing chip.

Every period of the 25 kHz clock the loop compares RE with a 0.2 V set point (VREF) and drives the counter electrode (CE) for exactly one period with a 20 nA pull-down or pull-up. The 4 nF double layer integrates the difference between these pulses and the faradaic current, so the pulse counts carry the current. Because the two unit charges differ, a calibration at start-up disconnects the cell, closes the loop on an on-chip 20 pF capacitor and stores Kf = p0/n0. Each window then reports Nf = Kf·n − p and the estimate IEST = Nf·20 nA/M for a window of M periods.

```
 VREF --+   outp   +-------------+  dn, dp  +----------------+ dn_h, dp_h +-----------------+
        +-v------+ | decision_ff |--------->| level_shifter  |----------->| logic (VDDH)    |--> KF, NF, IEST,
 inm -->| input  |>| CLK rise,   |          | x3: clk, dn, dp|   clk_h    | counters, lock, |    counts, VALID,
        | stage  | | retime fall |--------->|                |----------->| divider, FSM    |    CAL_BUSY, FAULT
        +--------+ +------+------+          +----------------+            +--------+--------+
            ^ inm          | dn, dp                                                  | cal (kit inverters)
 RE ---->+--+-----------+ out +---------+ <-- IBIAS 5 nA                             |
 CE <----| cal_switches |<----| sources |                                            |
         | four TGs     |<-------------------------------------------------------------+
         +------+-------+
                | ccal: cal_cap, 20 pF cap_cmim
```

## Results

Figures are from the schematic (hand-written transistor netlists with estimated wire loads), simulated in ngspice 45 by `signoff`. No block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

RESULTS_TABLE

## Running it

Set up and run the whole flow, as CI does:

    python3 -m pip install -r requirements.txt
    make ci

`make ci` builds the logic for d_cosim, runs the unit tests (`make test`), runs `signoff run` on each configuration in signoff/ and prints signoff/pending. The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Icarus Verilog 13, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| Target | What it does |
|---|---|
| `make typ` | whole potentiostat at typical and +5 nA; prints the RE voltage and the p and n counts |
| `make cal` | supplies ramp, reset release and calibration on cal_cap; prints lock_cycles, p0, n0 and KF |
| `make test` | logic testbench in Icarus and the Python unit tests |
| `make signoff` | `signoff run` on every configuration |
| `make ci` | `test`, `signoff` and the pending list |

One testbench can be run alone while designing, for example `signoff sim signoff/jewelo.toml sources --corner slow`.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: input_stage, decision_ff, sources, cal_switches, cal_cap, level_shifter, and the levels above them, core and potentiostat |
| rtl/ | the logic in SystemVerilog: jewelo_logic, jewelo_lock, jewelo_divider |
| benches/ | ngspice testbenches, the d_cosim wrapper (benches/cosim) and the loop testbench's post script |
| tests/ | the Icarus logic testbench and the Python unit tests |
| signoff/ | jewelo.toml, the locked limits jewelo.limits.toml and the pending list |
| doc/ | design review table and design failures |

## Simulation cost

One loop period costs CORE_COST core-seconds (RUN_NAME), against a budget of 0.3. It is over budget and listed in signoff/pending. The time goes to the two clock edges of each period, where the sense amplifier, three level shifters, the d_cosim bridges and the switching sources all move.
