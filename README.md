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

## Windows and the limit cycle

Each window starts after a limit-cycle marker (a down decision that follows an up decision, as in the calibration) and ends on the first marker at or after WIN_CYCLES periods, or 64 periods later if none comes. Its length M is therefore WIN_CYCLES to WIN_CYCLES + 64, and equals P_COUNT + N_COUNT, since every period gives exactly one decision. IEST = NF·20000/M divides by that actual length. Because both ends sit at the same phase of the limit cycle, a window's edges cost one count instead of three.

The loop testbench prints two ripple figures. `ripple_mv` is the limit cycle: RE sampled 0.5 us before each CLK fall over the window, where the pulses change, so it catches the extremes of the band that the stability row (ten unit steps, 2 mV) refers to. `ripple_raw_mv` is the plain peak-to-peak of RE over the window. It adds the ns-wide kickback of the sense amplifier at the CLK rise and of the sources at the fall, and it is held to a budget of our own, 5 mV (the 2 mV band plus 1.5 mV of each sign).

## Results

The figures below are from run "full 2026-12-22d": `signoff run signoff/jewelo.toml` on the circuits and testbenches of this commit, whose spec check took 1289 s on eight cores. The loop and start-up testbenches run the extracted core (with decision_ff, the level shifters and the logic's buffers as hand-written netlists); the block rows run the schematic blocks. The model does not exist yet.

| Figure | Limit | typ | fast | slow |
|---|---|---|---|---|
| WE − mean RE, −5 / 0 / +5 / +10 nA | 200 ± 20 mV | 200.09 / 200.01 / 199.94 / 199.91 mV | 200.09 / 200.01 / 199.94 / 199.96 mV | stops (below) |
| estimate error, −5 / 0 / +5 / +10 nA | ±5% of span | +0.13 / 0.00 / +0.39 / −0.01% | +0.51 / 0.00 / −0.42 / −1.31% | stops |
| ripple_mv (limit cycle) | 2 mV | 0.64 mV | 0.40 to 0.60 mV | stops |
| ripple_raw_mv | 5 mV (own) | 0.89 mV | 2.06 to 2.22 mV | stops |
| p0, n0 (256-cycle calibration) | | 130, 131 | 126, 130 | 131, 130 (before the stop) |
| VDDA power at 0 nA | 35 nW at typ | 21.9 nW | 52.5 nW | |
| lock_cycles after a supply ramp | 16 | 1 | 1 | stops |
| input stage gain, pole, step at 0.2 mV | 20 dB, 5 kHz, 40 us | 25.9 dB, 42.5 kHz, 2.8 us | 22.4 dB, 161 kHz, 0.83 us | 26.6 dB, 6.5 kHz, 17.5 us |
| input stage offset, 3 sigma of 30 samples | 10 mV | 3.64 mV | | |
| decision_ff, 1 mV decision at the input stage's common mode | 10 us | 0.063 us | 0.009 us | 0.56 us |
| pull-down and pull-up unit current | 20 nA ± 2% | 19.86, 19.87 nA | 19.83, 20.22 nA | 19.90, 19.70 nA |
| pattern dependence of the unit charge | 0.3% | 0.45% | 0.39% | 0.38% |

Over the eight-sample mismatch run at typical and 0 nA, every sample finished: WE − mean RE was 198.05 to 201.72 mV and the residual after calibration −0.53 to +0.04% of span, with −1.54 to +6.69% uncalibrated beside it. Which runs stop has changed with every change of the testbench or the drawing, none of which touched the circuit: mismatch samples 3 and 4 stopped in run "full 2026-12-22b" and sample 5 in run "full 2026-12-22c", while the slow start-up run, which had locked after 2 cycles, stops now.

Every loop run at the slow corner stops with "timestep too small" while the sense amplifier is deciding, about 0.3 us after a CLK rise (8.58, 14.70, 20.78 and 12.82 ms at −5, 0, +5 and +10 nA, and 16.70 and 3.90 ms at −15 and +15 nA, whose stretch rows are therefore unmeasured), and so does the slow start-up run (1.02 ms). ngspice with the kit's PSP model, which has no Newton limiting, stops when a Newton step runs away during a regeneration, and at slow the decisions take long enough that one in a few hundred does; four recorded attempts did not cure it (Design failures). Those rows stay in signoff/pending with a reason that starts with 'tool:'. What stands in for them is the slow corner of every block row above, the slow start-up of run "full 2026-12-22c" (locked after 2 cycles, one change of drawing earlier), and the part of the slow runs before their stops: four of them calibrated to p0 = 131 and n0 = 130, and the −15, 0 and +5 nA runs held WE − RE at 199.95 to 200.20 mV with a band of 0.77 to 0.93 mV (0.83 to 0.99 mV raw) over the first 102, 49 and 208 periods of their windows (the post script's band reading on each waveform up to two periods before its stop).

## Crossings of the ranges

Each block's shortest testbench was run once outside CI at the crossings that the ranges allow, from a scratch configuration with its own corners, and no block stopped working. The level_shifter, sources and cal_switches lines come from run "crossings 2026-12-22". The input_stage and decision_ff lines come from run "crossings 2026-12-22b", made after the drawn core's output wiring was added to the input stage's load and the sense amplifier got its PMOS input pair (`signoff sim` of each bench at each crossing, schematic, no mismatch samples).

| Block | fast, 60 °C, 0.45 V | typ, 0.45 V, VDDH 1.32 V | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|
| input_stage: gain, pole, step | 20.8 dB, 162 kHz, 0.83 us | 24.0 dB, 47.9 kHz, 2.48 us | 26.6 dB, 6.47 kHz, 17.5 us | 22.4 dB, 161 kHz, 0.83 us |
| decision_ff: decision time, edge shift | 0.016 us, 0 | 0.081 us, 0 | 0.556 us, 0 | 0.0087 us, 0 |
| level_shifter: rise, fall, duty error | 0.024, 0.060 us, 0.09% | 0.040, 0.080 us, 0.10% | 0.052, 0.132 us, 0.20% | 0.008, 0.046 us, 0.10% |
| sources: pull-down, pull-up, pattern | 19.84, 20.04 nA, 0.21% | 19.85, 19.82 nA, 0.37% | 19.90, 19.70 nA, 0.38% | 19.83, 20.22 nA, 0.39% |
| cal_switches: drop, leakage | 0.069 mV, 1.96 pA | 0.068 mV, 0.22 pA | 0.153 mV, 0.03 pA | 0.069 mV, 1.99 pA |

The input stage has 0.8 dB of gain margin at fast, 60 °C and 0.45 V, about two sigma of its mismatch spread. At ss and 0.45 V the pull-up gives only 15.7 nA with out at 0.25 V, which no row checks but which limits how high CE may sit.

## Start-up with the supply ramped after reset release

`make startup-late` releases reset at 0.17 ms and only then ramps VDDA from 0 to 0.45 V over 5 ms, at the slow corner. In run "startup-late 2026-12-22" (schematic) the loop on cal_cap first toggled 108 periods after the release, once VDDA was high enough for the level shifters to pass the clock, and the calibration that followed gave p0 = 130, n0 = 128 and KF = 1.0156, the same as the slow start-up with the ramp ahead of the release (run "CI 2026-12-22"). FAULT stayed low, because the lock timeout counts clock periods that reach the logic. The startup row itself is defined with the ramp ahead of the release, so the 108 cycles of this run are not a row figure. This run predates the stepped supply ramps, the 1e-3 tolerance and the redrawn dummy columns, and has not been rerun since.

## Running it

Set up and run the whole flow, as CI does:

    python3 -m pip install -r requirements.txt
    make ci

`make ci` builds the logic for d_cosim, runs the unit tests (`make test`), runs `signoff run` on each configuration in signoff/ and prints signoff/pending. The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Icarus Verilog 13, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| Target | What it does |
|---|---|
| `make layout` | draws the core and runs DRC, LVS, extraction and its own row (`signoff run signoff/core.toml`) |
| `make layout-figure` | redraws layout/core_layout.png |
| `make typ` | whole potentiostat at typical and +5 nA; prints the RE voltage and the p and n counts |
| `make cal` | supplies ramp, reset release and calibration on cal_cap; prints lock_cycles, p0, n0 and KF |
| `make test` | logic testbench in Icarus and the Python unit tests |
| `make signoff` | `signoff run` on every configuration |
| `make ci` | `test`, `signoff` and the pending list |

One testbench can be run alone while designing, for example `signoff sim signoff/jewelo.toml sources --corner slow`.

## Drawn core

The core (input_stage, sources, cal_switches and cal_cap) is drawn as one cell by `layout/draw_core.py`, a short klayout.db script that places the kit's SG13_dev PCells and joins them with straight wires and vias. The blocks sit in a column on the left, the shared nets run up a spine of Metal4 columns on their right, and the four MIM units of cal_cap lie over the transistors with their VSS bottom plate between them and ccal. The input stage is about 34 um square next to the pins: each PMOS pair is a 2×2 common-centroid block of 7-finger columns between two dummy columns, and its NMOS stacks are one column interleaved ABBAAB. In the sources the four sink stacks sit symmetrically about their reference and feed stacks with a dummy column at each end, and the PMOS diode sits between its four copies, again between dummies. Each dummy column is one device as tall as the column of fingers or stack units beside it, so it gives them the same Activ edge and gate at the same spacing while ngspice evaluates one transistor instead of eight or fifteen.

![Core layout](layout/core_layout.png)

`make layout` draws it and runs `signoff run signoff/core.toml`, which checks DRC and LVS on the core cell, extracts it, and runs one row of our own on the extracted netlist. In run "CI 2026-12-22e" the pull-down and pull-up unit currents into CE through the measure switch stay within 0.36% (typ), 1.01% (slow) and 0.59% (fast) of 20 nA against 2%. The fault test in that configuration swaps outp and outn between the input stage and the core's pins in the script, and LVS catches it. The core measures 129.5 × 124.2 um (16,077 um²) and carries 855 fF of extracted wiring in all, 8.6 fF of it on outp and 8.0 fF on outn (the sum of the extracted capacitors on each net). The loop and start-up testbenches run the extracted core, so their figures below come from the layout; the block testbenches run the schematic blocks, the input stage with the extracted output wiring as its load.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: input_stage, decision_ff, sources, cal_switches, cal_cap, level_shifter, and the levels above them, core and potentiostat |
| rtl/ | the logic in SystemVerilog: jewelo_logic, jewelo_lock, jewelo_divider |
| benches/ | ngspice testbenches, the d_cosim wrapper (benches/cosim) and the loop testbench's post script |
| tests/ | the Icarus logic testbench and the Python unit tests |
| layout/ | the klayout.db script that draws the core (draw_core.py, with its helpers in drawing.py) and the plot of it |
| signoff/ | jewelo.toml and core.toml, the locked limits jewelo.limits.toml and core.limits.toml, and the pending list |
| doc/ | design review table and design failures |

## Simulation cost

The loop testbench prints the ngspice analysis time of its own run divided by the periods it simulated (`core_s_per_period`); it runs until the first VALID, about 585 periods. In run "full 2026-12-22d", with eight runs sharing the eight cores, one period cost 0.71 to 0.80 core-seconds at typical and fast, against a budget of 0.3 (0.7 at slow), and the whole `signoff run signoff/jewelo.toml` took 1300 s and 9,091 core-seconds. Two changes brought it there from 1.80 to 2.48 core-seconds a period (run "full 2026-12-22b"), and Design failures has the measurements. The whole-circuit testbenches run at a relative tolerance of 1e-3 instead of the blocks' 1e-4, which took 40% off. Each dummy column of the core is drawn as one device, which leaves 125 transistors in the extracted core instead of 167 and took 14% off. Most of a period's time points still lie within 0.3 us of the two clock edges, where the clock path, the sense amplifier, three level shifters and the switching sources all move, and 93% of the time is device evaluation.

CI prints its own time and core-seconds at its end. The clean-clone run of this commit's circuits and testbenches ("CI 2026-12-22e") took 1325 s on this eight-core machine and 9,143 + 29 core-seconds (user + system), within the 12,000 budgeted for a 2-core machine, against 2396 s and 17,134 + 52 core-seconds before the two changes above ("CI 2026-12-22c"). Part of the margin comes from the slow runs that stop, since they simulate only part of their periods; at 0.75 core-seconds a period the rest would add about 1,200.
