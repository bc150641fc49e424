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

Every figure below comes from run "CI 2026-12-22", the whole of `.ci/run` on a clean clone of commit 2647ff2, whose `signoff run signoff/jewelo.toml` ended SIGNOFF OPEN. All of them are from the schematic.

| Figure | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| WE − mean RE at +5 nA | 200 ± 20 mV | 199.93 mV | no run (see below) | stopped (see below) | CI 2026-12-22 |
| estimate error at +5 nA | ±5% of span | +0.39% | no run | stopped | CI 2026-12-22 |
| estimate error at 0 nA, fast | ±5% of span | | | +0.53% | CI 2026-12-22 |
| estimate error at −5 nA, fast | ±5% of span | | | +0.91% | CI 2026-12-22 |
| estimate without calibration at +5 nA | printed | +1.04% | | | CI 2026-12-22 |
| RE ripple over the window at +5 nA | 2 mV | 1.27 mV | no run | 3.38 mV at 0 nA | CI 2026-12-22 |
| p0, n0, KF (256-cycle calibration) | | 129, 130, 0.99225 | 130, 128, 1.0156 (start-up run) | 128, 131, 0.97705 | CI 2026-12-22 |
| VDDA power at +5 nA | 35 nW at 0 nA | 20.2 nW | | | CI 2026-12-22 |
| VDDH power at +5 nA (logic not included) | printed | 5.4 nW | | | CI 2026-12-22 |
| lock_cycles after a supply ramp | 16 | stopped | 4 | 1 | CI 2026-12-22 |
| input stage gain | 20 dB | 48.0 dB | 48.6 dB | 29.0 dB | CI 2026-12-22 |
| input stage current | 3 to 10 nA at typ | 6.9 nA | 0.71 nA | 29 nA | CI 2026-12-22 |
| input stage offset, 3 sigma of 30 samples | 10 mV | 4.3 mV | | | `signoff sim` on the input stage testbench with a 30-sample row, 2026-12-22 |
| decision_ff decision time at 1 mV | 10 us | 0.04 us | 0.40 us | 0.003 us | CI 2026-12-22 |
| decision_ff pulse-edge shift, 0.1 against 3 mV | 0.1 us | 0 | 0 | 0 | CI 2026-12-22 |
| pull-down and pull-up unit current | 20 nA ± 2% | 19.86, 19.87 nA | 19.90, 19.70 nA | 19.83, 20.22 nA | CI 2026-12-22 |
| pattern dependence of the unit charge | 0.3% | 0.46% | 0.42% | 0.43% | CI 2026-12-22 |
| source leakage into out | 50 pA | 8.4 pA | 7.1 pA | 1.0 pA | CI 2026-12-22 |
| switch drop at 20 nA, worst leakage | 1 mV, 10 pA | 0.08 mV, 0.17 pA | 0.15 mV, 0.03 pA | 0.07 mV, 2.0 pA | CI 2026-12-22 |
| level shifter delay rise and fall (VDDH of the corner) | 5 us | 0.03, 0.07 us | 0.05, 0.13 us | 0.006, 0.04 us | CI 2026-12-22 |
| level shifter at 0.45 V to 1.32 V, slow | flips | | 0.05, 0.12 us | | CI 2026-12-22 |

Some whole-circuit runs stop with "timestep too small" near a clock edge: at typical −5, 0 and +10 nA, at fast +5 and +10 nA, four of the eight mismatch samples, and the typical start-up run. At the slow corner the loop runs find no operating point and never start, although the slow start-up run does. Both are repeatable and come from the transistor circuit's simulation (Design failures). Those rows stay in signoff/pending, as do the rows of the model, the logic testbench, the reset test and the flow, which are not built yet.

## Start-up with the supply ramped after reset release

`make startup-late` releases reset at 0.17 ms and only then ramps VDDA from 0 to 0.45 V over 5 ms, at the slow corner. In run "startup-late 2026-12-22" (schematic) the loop on cal_cap first toggled 108 periods after the release, once VDDA was high enough for the level shifters to pass the clock, and the calibration that followed gave p0 = 130, n0 = 128 and KF = 1.0156, the same as the slow start-up with the ramp ahead of the release (run "CI 2026-12-22"). FAULT stayed low, because the lock timeout counts clock periods that reach the logic. The startup row itself is defined with the ramp ahead of the release, so the 108 cycles of this run are not a row figure.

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

The loop testbench prints the ngspice analysis time of its own run divided by the 612.5 periods it simulates (`core_s_per_period`). In run "CI 2026-12-22", with eight runs sharing the eight cores, one period cost 1.41 to 1.61 core-seconds at typical, against a budget of 0.3, so a loop run takes about 15 minutes. A lone run on an idle machine cost about 0.85 core-seconds a period. It is over budget and listed in signoff/pending. The time goes to the two clock edges of each period, where the sense amplifier, three level shifters, the d_cosim bridges and the switching sources all move.
