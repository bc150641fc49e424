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

The datasheet (doc/datasheet.md) has the pins, operating conditions, the results in each view (schematic, extracted layout, model) and the main curves. Every figure below is from run "CI 2026-12-23", the whole of CI on a clean clone of commit 7b89499, except the model rows at typical and fast, which are from run "CI 2026-12-23b" on commit e8b719f, after the model took its calibration charges from the gain testbench. Those runs are of the circuit before the new sources (Gain and the slow stand-in, below). The slow column is of the sources as shipped: its whole-circuit figures and the agreement from run "slow 2026-12-24" and its INL from the model bench alone in run "model slow 2026-12-24" on commit f58a6a6. The pull-up charge is from run "gain 2026-12-24". The whole-circuit testbenches run the extracted core.

| Row | Limit | typ | fast | slow |
|---|---|---|---|---|
| WE − mean RE, −5 to +10 nA (extracted) | 200 ± 20 mV | 199.91 to 200.09 mV | 199.94 to 200.09 mV | 199.94 to 200.12 mV at −5 to +5 nA; +10 nA open (tool) |
| estimate error, −5 to +10 nA (extracted) | ±5% of span | −0.01 to +0.39% | −1.31 to +0.51% | −0.40 to +0.26% at −5 to +5 nA; +10 nA open (tool) |
| zero-load residual, 8 mismatch samples (extracted) | ±2% of span | −0.53 to +0.04% | | |
| VDDA power at 0 nA (extracted) | 35 nW | 21.9 nW | | |
| model against transistors at +5 nA | 3% of span | 0.24% | 0.15% | 0.40% |
| INL over 100 ms windows (model) | 0.5% of span | 0.024% | 0.029% | 0.013% |
| pull-up charge on cal_cap, mean and 3σ of 30 mismatch samples | ±4.5% | −3.27 to +3.69% (mean +0.21%, σ 1.16%) | | |
| input-referred noise, 100 ms (model, .noise estimate) | 100 pA at fast | | 8.2 pA | |
| logic testbench, reset test, flow | | 0 mismatched of 148 windows; 0 unknown of 848 bits read; 0 routing violations, worst slack 0.265 ns (slow) and 0.085 ns (fast), both hold | | |

At slow, the loop runs at −15, −5, 0, +5 and +15 nA, the start-up run (lock after 2 cycles) and the agreement bench's transistor loop finished and met their rows in run "slow 2026-12-24", with a band of 0.79 to 0.84 mV. The slow +10 nA run stops in ngspice with "timestep too small" 0.32 us after its supply ramp, before the clock starts, so its re_hold, estimate, stability and ripple_raw rows stay open in signoff/pending with reasons that start with 'tool:'. The datasheet gives the model's stand-in for that load.

## Loop model

model/jewelo_model is a Python model of the loop that steps once a clock period, on the Randles cell and on cal_cap. Each period starts at a CLK rise, where the comparator decides on a first-order lag of the node it senses (the input stage's output pole), plus its offset and a noise sample. The retimed pulse of that decision starts half a period later and lasts one period, so the first half of each period still carries the previous pulse. A pulse's charge depends on whether it is the first of a run or a later one (the pattern dependence), and on the voltage of out, which moves 40 mV a pulse on cal_cap. The logic is modelled register for register by a Python copy of jewelo_logic (`Sequencer`), so the model calibrates, locks and ends its windows exactly as the RTL does, and the cocotb testbench uses the same copy as its reference.

The model bench (`model` in signoff/jewelo.toml, model/bench.py) runs at each corner. It runs the block testbenches it takes its parameters from through the corner's model header and netlist (benches/sources.sp, gain.sp, cal_switches.sp, input_stage.sp, input_noise.sp and decision_noise.sp), writes them to params.json, and prints the figures below from the model alone. It runs no transistor loop, so it finishes at slow as well, where it also stands in for the slow +10 nA whole-circuit point, whose transistor run stops.

| Figure | What it is |
|---|---|
| `inl_pct` | largest distance from the least-squares line of the mean estimate of eight 100 ms windows, at 16 loads from −5 to +10 nA |
| `irn_pa` | spread of 300 windows of 100 ms, the worst of −5, 0, +5 and +10 nA (each load's figure is printed too) |
| `model_err_pct` | estimate error at +5 nA, the mean over 16 start phases of the limit cycle without noise, in % of span (`model_err_mean_m15na_pct` and `model_err_mean_p15na_pct` at −15 and +15 nA) |
| `unit_up_na`, `unit_dn_na`, `offset_mv` | the unit currents and the offset that the model was given |
| `model_we_re_worst_mv`, `model_ripple_worst_mv`, `model_err_worst_pct` | stand-ins for re_hold, stability and estimate: WE − mean RE, RE band and estimate error of the first 256-cycle window without noise, the worst of 16 start phases and of −5, 0, +5 and +10 nA (each load's figure is printed too) |
| `model_err_p5na_pct` | stand-in for function: the estimate error at +5 nA, the worst of 16 start phases |
| `model_range_we_re_worst_mv`, `model_range_err_worst_pct` | stand-ins for range_hold and range_estimate, the same at −15 and +15 nA |
| `model_lock_cycles` | stand-in for startup: periods from reset release until the loop on cal_cap turns, the longer with cal_cap started at either rail |

The agreement bench (`agreement`, `model/bench.py --agreement`) holds the model to transistors. At each corner it runs the same block testbenches and the model beside the whole transistor loop at +5 nA on the extracted core, and prints:

| Figure | What it is |
|---|---|
| `agree_pct` | distance between the model's estimate error at +5 nA (`model_err_pct`, as above) and the transistor run's (`transistor_err_pct`), in % of span |
| `transistor_p0`, `transistor_n0` | the calibration counts of the transistor run |

A transistor loop that stops makes the bench exit non-zero and print nothing.

| Parameter | Taken from |
|---|---|
| unit charges onto the cell | gain testbench: pulses through the CE switch (q_up_meas_pc, q_dn_meas_pc) |
| unit charges onto cal_cap, as ratios to those onto the cell | gain testbench: pulses through the calibration switch, referred to 0.2 V by the out slope at the middle of each 40 mV ramp |
| first pulse of a run against later pulses | sources testbench: the isolated pulse and the mean of a run of four, out held at 0.2 V |
| change of each unit current with out | sources testbench: out at 0.15 and 0.25 V |
| cal_cap, leakage while calibrating and into the cell | cal_switches testbench (ccal_pf, ccal_drift_pa, leak_ccal_pa) |
| input stage gain, output pole, offset | input_stage testbench |
| input stage noise spectrum | input_noise testbench, `.noise` of v(outp,outn) from 10 mHz to 100 MHz at the balance point, referred to RE by the DC gain |
| decision_ff noise, offset and decision time | decision_noise testbench |

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure of the model is an estimate from `.noise`, flicker included. The input stage's spectrum is folded at the 25 kHz sampling rate (what lies above 12.5 kHz is added as a white floor) and shaped into one seeded noise sequence a run, so its flicker part stays correlated across the windows. decision_ff is a dynamic sense amplifier, and its noise is the input pair's `.noise` at twelve bias points along one decision, weighted by how much charge put in at each point moves the decision; the latch devices and the reset kT/C are left out, a few percent of the variance by hand estimate. It is treated as white, one sample a decision.

`make model` runs the model's own tests under pytest (tests/model): a noiseless ideal loop returns its load to within one count at five loads, a pull-up twice as strong halves the estimate while a pull-down twice as strong cancels in Kf, the sign of the load, the timing of the retimed pulse, the offset and the lag, and the parameter file (a missing, garbled, incomplete or non-finite one fails), the measurement helpers (INL, rms, worst of a table in both orders), the noise shaping, and the benches' printing (the stand-in worst figures in both orders, the agreement, a figure that is not a number, the two modes, and an agreement bench whose loop stops, which must print nothing).

`make sweep` records two curves of the model and gates nothing. It runs the model's block testbenches at typical and VDDA of 0.45, 0.5 and 0.6 V (the `model_blocks` bench of benches/recorded.toml, which runs the model bench's command), then model/sweep.py writes doc/plots/sweep.csv and three PNGs. In run "sweep 2026-12-24" Nf over 100 ms windows rose by 124.6 to 125.3 counts per nA at the three supplies, and the input-referred noise at zero load fell from 70.8 pA rms at 10 ms to 7.0 pA at 100 ms and 0.21 pA at 3 s, a dynamic range over 30 nA (−15 to +15 nA) of 52.5 dB at 10 ms, 72.6 dB at 100 ms and 102.9 dB at 3 s.

"Sub-9×29 µm², 1.2 nW, Fully Digital Potentiostat Design for Dopamine Sensing" (Section IV, Results and Discussion) shows the same two curves measured on its chip, and they differ from ours in two ways. Its sensitivity falls as the supply rises (110 pulses per nA at 0.4 V), because its unit currents and its ring oscillator follow the supply. Ours stays flat within 0.6%, because the units are mirrored from the 5 nA bench reference and the clock comes from the bench. Its dynamic range rises with the window as ours does, from 60 dB at 100 ms (33 pA rms, a spread of 3.63 counts, over a 36 nA range) to beyond 85 dB at 3 s. Our model's spread at 100 ms is under one count, close to the quantization floor of the counts, because its only noise is the .noise estimate of the input stage and decision_ff. The electrode, the set-point reference, the supply and the measurement set-up add noise on a chip that the model does not have.

## Gain and the slow stand-in

The estimate is counted in pull-up units, so the pull-up charge that the calibration sees on cal_cap sets the gain. That charge is IBIAS times the feed over the reference times the PMOS copies over their diode, and all four devices are drawn large. The PMOS diode and its four copies are five equal 16u x 8u devices (128 um2 each), and the reference and feed are ladders of sixteen 2u x 10u rungs (320 um2 each), drawn as halves placed ABBA about one centroid with the sink outside them. The copies are steered by two PMOS whose gates sit at 0 when on, so node source rests at one Vsg whichever way the current goes, and the copies' large drains share almost no charge with out at the start of a run. The sink's error cancels in Kf, so it stays one ladder of eight rungs.

The gain testbench (benches/gain.sp, its pulse pattern written by benches/gain_pattern.py) delivers pulses onto 20 pF through the calibration switch and onto the cell through the CE switch and prints both unit charges, Kf on each node and the recovery of a pulse after eight of the other sign. In run "gain 2026-12-24" (30 mismatch samples at typical, schematic) the pull-up charge on cal_cap was 0.21% above 0.8 pC on average with a sigma of 1.16%, a figure of 3.69% against the row's 4.5%. The circuit before it gave +1.68% and 4.03% (13.76%), and the sixteen-unit diode of doc/attempts/diode16.patch, which applies to that older circuit, 7.06%. Design failures has the attempts and what each cost.

`make worst-die` (benches/worst_die.py) shows what the gain error does to the loop. It runs the gain testbench's 30 samples at typical, takes the sample whose pull-up charge on cal_cap lies furthest from nominal, reads the drawn w, l, delvto and factuo of that sample's source devices, checks that the nominal gain testbench with only those devices altered gives the sample's charge back, and runs the schematic loop at typical and +10 nA as drawn and with those sources (every other device nominal). Its reading is tested in tests/test_worst_die.py.

| Circuit | Sample furthest out | Its pull-up on cal_cap | Estimate at +10 nA, as drawn | Estimate at +10 nA, that die's sources |
|---|---|---|---|---|
| the new sources with narrower fingers and copies 0.25% wider (commit 5a0b991), run "worst die 2026-12-24" | 2 | +2.36% (0.8185 against 0.7996 pC) | −0.78% of span | −2.84% of span |
| single 2u x 1u diode (the circuit before), run "worst die 2026-12-23" | 16 | +11.36% (0.8885 against 0.7979 pC) | −0.27% of span | −7.10% of span |
| sixteen-unit diode (doc/attempts/diode16.patch), run "worst die diode16 2026-12-23" | 16 | +8.07% (0.8581 against 0.7940 pC) | +0.25% of span | −4.03% of span |

These runs predate the repeating breakpoint grid of the loop testbenches (Design failures), and `make worst-die` was not run on the design's final finger widths.

The model bench prints the slow loop's figures from the model alone as rows of their own (`re_hold_standin` and the rest). They stood in for the slow whole-circuit rows while every slow transistor run stopped in a decision, and they stay beside the transistor rows, whose slow +10 nA run still stops (Results). The model takes its calibration charges from the gain testbench, so the pull-up's error on cal_cap reaches its estimate. `make standin-check` holds the model to what the stopped slow transistor runs of run "CI 2026-12-23" reached before they stopped, over the same periods. That check was run on the block parameters of the circuit before the new sources:

| Load | Periods of the window reached | p0, transistor / model | n0, transistor / model | WE − mean RE, mV | RE band, mV |
|---|---|---|---|---|---|
| −15 nA | 103 | 131 / 129 | 130 / 129 | 200.20 / 200.24 | 0.77 / 0.72 |
| 0 | 50 | 131 / 129 | 130 / 129 | 200.02 / 200.04 | 0.82 / 0.63 |
| +5 nA | 209 | 131 / 129 | 130 / 129 | 199.95 / 199.92 | 0.93 / 0.79 |
| +10 nA | 6 | 131 / 129 | 130 / 129 | 200.00 / 199.90 | 0.29 / 0.49 |

The −5 and +15 nA runs stopped before their windows. The mean RE agrees within 0.1 mV. Kf agrees within one count of p0, and the model's band is up to 0.19 mV narrower, since it has no kickback.

## The estimate over mismatch

`make mismatch` runs the loop testbench on the extracted core at typical over the eight mismatch samples that the residual and re_hold_mismatch rows use (seeds 1 to 8), at −5, 0, +5 and +10 nA, 32 runs in all. It gates nothing. The runs come from the `loop_mismatch` bench of benches/recorded.toml, which is the loop bench with two stretch rows of its own at all four loads. Only iload changes between the loads of a sample, so a sample is the same die at every load. signoff stops a run after an hour, since the cores are shared.

benches/mismatch_table.py then reads each run's log with the functions of benches/loop_post.py and prints one line for each die and load: whether the run finished, the periods it simulated, the estimate error (err_pct, % of span), WE − mean RE (we_re_mv), p0, n0, KF and the analysis time per period. Under the table it prints the runs that finished out of those started at each load and in all, the worst finished estimate error and WE − RE, and the finished dies that miss the estimate row (±5% of span) or the re_hold row (200 ± 20 mV), with both limits read from signoff/jewelo.limits.toml. A run that stopped with "timestep too small" has not finished, and neither has one that the time-out cut off. Its line gives the time it stopped at and leaves the figures blank, so a stopped run never counts as a zero. The script fails on a missing run, on a log it cannot read and on a core that is not the extracted one (tests/test_mismatch_table.py).

| Variable | Default | What it sets |
|---|---|---|
| `MISMATCH_LOADS` | `-5n,0,5n,10n` | the loads, as given to `--at iload=` |
| `MISMATCH_OUT` | `build/mismatch` | signoff's output folder; its log goes to `build/mismatch.log` |
| `MISMATCH_JOBS` | 4 | ngspice runs at once |

For example, `make mismatch MISMATCH_LOADS=10n` runs the eight dies at +10 nA alone.

In run "mismatch 2026-12-24" (the design with the new sources, commit aac1610, before the breakpoint grid of the loop testbenches repeated) every finished die met both rows, and 28 of the 32 runs finished:

| Load | Runs finished | Estimate error of the finished dies, % of span | WE − mean RE, mV |
|---|---|---|---|
| −5 nA | 7 of 8 (sample 2 stopped at 14.30 ms) | −0.13 to +1.30 | 198.62 to 200.55 |
| 0 | 6 of 8 (samples 2 and 5 stopped at 21.10 and 22.14 ms) | −0.01 to +0.51 | 198.80 to 200.47 |
| +5 nA | 8 of 8 | −0.91 to +0.12 | 198.47 to 200.39 |
| +10 nA | 7 of 8 (sample 2 stopped at 18.18 ms) | −2.05 to +0.25 | 198.40 to 200.37 |

KF ranged from 0.9846 to 1.0077. The four stops came 0.09 us after a CLK rise began, and each of those four decks, rerun with the repeating grid, finished (scratch reruns, 2026-12-24); the other 28 dies were not rerun with the grid. The same set was not run again on the final commit.

The circuit before the new sources, run the same way at +10 nA alone (run "mismatch before 2026-12-24", commit e4c016e), finished 5 of its 8 runs, and three of those five missed the estimate row:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| run | stopped at 20.14 ms | stopped at 21.22 ms | finished | finished | stopped at 12.90 ms | finished | finished | finished |
| estimate error, % of span | | | −7.11 | +0.51 | | −5.96 | +0.78 | −5.15 |
| WE − mean RE, mV | | | 201.13 | 201.35 | | 197.95 | 199.69 | 201.61 |
| KF | 0.9328 | 1.0236 | 0.9044 | 1.0078 | 0.9844 | 0.9037 | 1.0078 | 0.9185 |

So at +10 nA the stop rate went from 3 of 8 to 1 of 8 with the new sources, and that one run finished with the grid, while the worst finished estimate error went from −7.11% to −2.05% of span.

## Logic verification and flow

The cocotb testbench (tests/cocotb, the `logic` bench, on Icarus) drives jewelo_logic with the decisions of the loop model and checks all nine outputs every period against the model's register copy of the logic, and every window's counts, NF and IEST at VALID, and that IEST lies within two counts of the load the model was given. Its cases are windows of 256, 2500 and 75,000 cycles, a cell that drifted by 29.5 mV (+10 nA) or 14.7 mV (−5 nA) while the logic calibrated, reset in the middle of a window and right after one, a comparator stuck down (FAULT, KF 0xFFFF), a cell load the loop cannot follow (FAULT after 4096 periods), calibrations with only one sign after the start marker, WIN_CYCLES of 0, 1, 100 and 127, and nine calibration start phases with the pull-up 1% strong. The reset test (tests/reset, the `reset` bench) reads all 106 output bits eight times, under reset with the clock stopped and running and after a second reset in the middle of activity, with the inputs at x and at known values. flow/run.sh takes the logic through the stock OpenROAD flow of the ihp-sg13g2 platform with the clock at its real 40 us, dn_h and dp_h timed from the falling clk_h edge with the 5 us level-shifter budget plus the clk_h shifter's 0.13 us, and the host pins and outputs at a fifth of the period. It then times the routed design with its extracted parasitics at the slow and fast Liberty corners one at a time with a 5% derate and prints the worse of setup and hold at each. Both corners use the flow's one nominal extraction, since the kit's extraction rules have no corners, and the 5% net derate may not cover the whole RC spread. The flow's own `make lvs` fails as installed, and no check here depends on it.

Planted faults, each a patch on a copy: the sink ladder with one of its eight rungs missing, which puts the pull-down 15% high (caught by unit_down), the idle path of the sink returned to VSS instead of VDDA, which raises the pattern dependence (caught by the model bench's INL, row inl: 0.45% of span at typical and 0.62% at fast against 0.5% in scratch run "INL fault 2026-12-24" on the new sources), the window end compared with > instead of >= (caught by the logic testbench), and, in signoff/core.toml, outp and outn swapped in the drawing (caught by LVS).

## Crossings of the ranges

Each block's shortest testbench was run once outside CI at the crossings that the ranges allow, from a scratch configuration with its own corners, and no block stopped working. The level_shifter and cal_switches lines come from run "crossings 2026-12-22". The sources line is of the new sources: its two low-supply crossings from run "crossings 2026-12-24", and its passive crossings from the sources testbench at slow and fast (run "sources 2026-12-24"), since the sources contain no resistor or capacitor of the kit. The input_stage and decision_ff lines come from run "crossings 2026-12-22b", made after the drawn core's output wiring was added to the input stage's load and the sense amplifier got its PMOS input pair (`signoff sim` of each bench at each crossing, schematic, no mismatch samples).

| Block | fast, 60 °C, 0.45 V | typ, 0.45 V, VDDH 1.32 V | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|
| input_stage: gain, pole, step | 20.8 dB, 162 kHz, 0.83 us | 24.0 dB, 47.9 kHz, 2.48 us | 26.6 dB, 6.47 kHz, 17.5 us | 22.4 dB, 161 kHz, 0.83 us |
| decision_ff: decision time, edge shift | 0.016 us, 0 | 0.081 us, 0 | 0.556 us, 0 | 0.0087 us, 0 |
| level_shifter: rise, fall, duty error | 0.024, 0.060 us, 0.09% | 0.040, 0.080 us, 0.10% | 0.052, 0.132 us, 0.20% | 0.008, 0.046 us, 0.10% |
| sources: pull-down, pull-up, pattern | 19.75, 19.89 nA, 0.30% | 19.98, 19.96 nA, 0.18% | 20.09, 19.92 nA, 0.16% | 19.75, 20.01 nA, 0.27% |
| cal_switches: drop, leakage | 0.069 mV, 1.96 pA | 0.068 mV, 0.22 pA | 0.153 mV, 0.03 pA | 0.069 mV, 1.99 pA |

The input stage has 0.8 dB of gain margin at fast, 60 °C and 0.45 V, about two sigma of its mismatch spread. With the PMOS steering the pull-up holds 19.93 nA at ss and 0.45 V with out at 0.25 V, where the NMOS switch before it gave 15.7 nA.

## Start-up with the supply ramped after reset release

`make startup-late` releases reset at 0.17 ms and only then ramps VDDA from 0 to 0.45 V over 5 ms, at the slow corner. In run "startup-late 2026-12-22" (schematic) the loop on cal_cap first toggled 108 periods after the release, once VDDA was high enough for the level shifters to pass the clock, and the calibration that followed gave p0 = 130, n0 = 128 and KF = 1.0156, the same as the slow start-up with the ramp ahead of the release (run "CI 2026-12-22"). FAULT stayed low, because the lock timeout counts clock periods that reach the logic. The startup row itself is defined with the ramp ahead of the release, so the 108 cycles of this run are not a row figure. This run predates the stepped supply ramps, the 1e-3 tolerance and the redrawn dummy columns, and has not been rerun since.

## Running it

Set up and run the whole flow, as CI does:

    python3 -m pip install -r requirements.txt
    make ci

`make ci` builds the logic for d_cosim, runs the unit tests (`make test`), runs `signoff run` on each configuration in signoff/ and prints signoff/pending. The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. requirements.txt brings pytest, numpy, matplotlib and cocotb. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| Target | What it does |
|---|---|
| `make layout` | draws the core and runs DRC, LVS, extraction and its own row (`signoff run signoff/core.toml`) |
| `make layout-figure` | redraws layout/core_layout.png |
| `make typ` | whole potentiostat at typical and +5 nA; prints the RE voltage and the p and n counts |
| `make cal` | supplies ramp, reset release, the whole calibration on cal_cap and about 58 periods on the cell, at typical; prints lock_cycles, p0, n0 and KF and writes the waveform that doc/figures.py plots |
| `make model` | the model's own tests under pytest |
| `make worst-die` | the gain testbench's 30 samples, then the schematic loop at typical and +10 nA as drawn and with the sources of the sample whose pull-up lies furthest from nominal; prints both estimate errors |
| `make mismatch` | the loop at typical on the extracted core over the eight mismatch samples at −5, 0, +5 and +10 nA; prints each die's estimate error, WE − RE and KF, the runs that finished, and the dies that miss the estimate or re_hold row |
| `make sweep` | the model's two recorded curves (Nf against load across supply, dynamic range and noise against window length) |
| `make datasheet-figures` | the calibration and estimate plots of the datasheet, from the last `make signoff` and `make cal` |
| `make logic-bench`, `make reset-test`, `make flow` | the cocotb testbench, the reset test and the stock flow, as the sign-off runs them |
| `make test` | logic testbench in Icarus and the Python unit tests, the model's included |
| `make signoff` | `signoff run` on every configuration |
| `make ci` | `test`, `signoff` and the pending list |

One testbench can be run alone while designing, for example `signoff sim signoff/jewelo.toml sources --corner slow`.

## Drawn core

The core (input_stage, sources, cal_switches and cal_cap) is drawn as one cell by `layout/draw_core.py`, a short klayout.db script that places the kit's SG13_dev PCells and joins them with straight wires and vias. The blocks sit in a column on the left, the shared nets run up a spine of Metal4 columns on their right, and the four MIM units of cal_cap lie over the transistors with their VSS bottom plate between them and ccal. The input stage is about 34 um square next to the pins: each PMOS pair is a 2×2 common-centroid block of 7-finger columns between two dummy columns, and its NMOS stacks are one column interleaved ABBAAB. In the sources the NMOS ladders form one bank of eight columns of sixteen rungs, closed by a dummy at each end. The reference and the feed are each split into two halves placed ABBA about the centre of the bank, with the sink's halves outside them, and every lower half is drawn upside down, so the two halves of a ladder meet in short links below the bank. The PMOS diode stands between its four copies in a second bank, again between dummies, with the pull-up steering pair right beside the copies to keep node source short. Each dummy column is one device as tall as the column of fingers or stack units beside it, so it gives them the same Activ edge and gate at the same spacing while ngspice evaluates one transistor instead of up to sixteen. For the same reason the rungs are wide fingers (one 2 um finger a rung in the reference and feed, two in the sink, two 8 um fingers in each PMOS device), since Magic extracts every finger as a transistor of its own: the extracted core has 128 transistors, 12 of them dummies.

![Core layout](layout/core_layout.png)

`make layout` draws it and runs `signoff run signoff/core.toml`, which checks DRC and LVS on the core cell, extracts it, and runs one row of our own on the extracted netlist. In run "layout 2026-12-24b" the pull-down and pull-up unit currents into CE through the measure switch stay within 0.40% (typ), 0.50% (slow) and 0.58% (fast) of 20 nA against 2%. The fault test in that configuration swaps outp and outn between the input stage and the core's pins in the script, and LVS catches it. The core measures 129.5 × 124.2 um (16,077 um²) and carries 931 fF of extracted wiring in all, 8.6 fF of it on outp and 8.0 fF on outn (the sum of the extracted capacitors on each net). The bias nets couple nothing to dn, dp or their inverses, and node source carries 15.2 fF. The wider sources moved the spine 12.8 um to the right, which lengthened the switches' tracks and put 64 fF on out. The loop and start-up testbenches run the extracted core, so their figures below come from the layout; the block testbenches run the schematic blocks, the input stage with the extracted output wiring as its load.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: input_stage, decision_ff, sources, cal_switches, cal_cap, level_shifter, and the levels above them, core and potentiostat |
| rtl/ | the logic in SystemVerilog: jewelo_logic, jewelo_lock, jewelo_divider |
| benches/ | ngspice testbenches, the d_cosim wrapper (benches/cosim), the loop testbench's post script, the worst-die check (worst_die.py), the mismatch table (mismatch_table.py), and recorded.toml for the runs outside CI (`make cal`, `make sweep`, `make mismatch`) |
| model/ | the loop model (jewelo_model), the model bench (bench.py) and the sweep (sweep.py) |
| flow/ | the stock-flow configuration, constraints and script of the logic |
| tests/ | the Icarus logic testbench, the cocotb testbench, the reset test, the planted faults and the Python unit tests (tests/model for the model) |
| layout/ | the klayout.db script that draws the core (draw_core.py, with its helpers in drawing.py) and the plot of it |
| signoff/ | jewelo.toml and core.toml, the locked limits jewelo.limits.toml and core.limits.toml, and the pending list |
| doc/ | datasheet with its plots (doc/plots, drawn by doc/figures.py and model/sweep.py), design review table, design failures, and doc/attempts, designs tried and kept out, as patches |

## Simulation cost

The loop testbench prints the ngspice analysis time of its own run divided by the periods it simulated (`core_s_per_period`); it runs until the first VALID, about 585 periods. In run "full 2026-12-22d", with eight runs sharing the eight cores, one period cost 0.71 to 0.80 core-seconds at typical and fast, against a budget of 0.3 (0.7 at slow), and the whole `signoff run signoff/jewelo.toml` took 1300 s and 9,091 core-seconds. Two changes brought it there from 1.80 to 2.48 core-seconds a period (run "full 2026-12-22b"), and Design failures has the measurements. The whole-circuit testbenches run at a relative tolerance of 1e-3 instead of the blocks' 1e-4, which took 40% off. Each dummy column of the core is drawn as one device, which leaves 125 transistors in the extracted core instead of 167 and took 14% off. Most of a period's time points still lie within 0.3 us of the two clock edges, where the clock path, the sense amplifier, three level shifters and the switching sources all move, and 93% of the time is device evaluation.

CI prints its own time and core-seconds at its end. The clean-clone run "CI 2026-12-23c" of commit 21134ff, with an empty HOME and nothing else running, passed in 4348 s and 27,760 + 184 core-seconds (user + system); its spec check took 3399 s and its faults 905 s. The clean-clone run "CI 2026-12-23b" of commit e8b719f, with an empty HOME, passed in 4617 s and 28,690 + 195 core-seconds (user + system) on this eight-core machine, with the layout of the sources drawn on a helper branch sharing the cores for part of it. The landing CI of commit a0b1cff passed in 5112 s on this eight-core machine. Only its time was kept, not its output, so its core-seconds are not known. The clean-clone run "CI 2026-12-23" of commit 7b89499 ran for 5582 s and failed at its last check, because its INL fault was aimed at the locked inl row, which has no value at slow (Design failures). It stopped before printing its core-seconds. Its spec check took 4332 s and its faults 1204 s. This session's machine runs a loop period in 2.15 to 2.51 core-seconds with eight runs sharing, about three times the 0.71 to 0.80 of the previous session's machine for the same circuit and testbench, and that is most of the difference from the previous run "CI 2026-12-22e" (1325 s, 9,143 + 29 core-seconds). The rest is the model bench at three corners, each with its own transistor loop at +5 nA (the slow one stops like the other slow loop runs), the INL fault, which runs the model bench again at typical and fast, the stock flow on one core (about 15 minutes), and the cocotb testbench and its fault (about a minute each). The flow and the model benches come first in signoff/jewelo.toml, so their long single runs overlap the loop runs.
