# Jewelo datasheet

Jewelo is a self-calibrating bang-bang potentiostat for an implantable dopamine-sensing mote, built in IHP SG13G2 as a hard block for a wirelessly powered chip. It holds the reference electrode (RE) of a three-electrode cell 200 mV below the working electrode (WE) and turns the faradaic current into pulse counts, on about 21 nW of analog power at typical.

Every period of the 25 kHz clock the loop compares RE with the 0.2 V set point (VREF) and drives the counter electrode (CE) for exactly one period with a 20 nA pull-down or pull-up pulse. The 4 nF double layer of the working electrode integrates the difference between the pulses and the faradaic current, so the counts carry the current. At start-up the logic disconnects the cell, closes the loop on an on-chip 20 pF capacitor (cal_cap) and stores Kf = p0/n0, the ratio of the two unit charges. Each window of M periods then reports Nf = Kf·n − p and the estimate IEST = Nf·20 nA/M, counted in pull-up units as the calibration saw them.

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

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSS | supply | 0.45 to 0.6 V | analog blocks, decision_ff, level-shifter inputs |
| VDDH | supply | 1.08 to 1.32 V | logic, level-shifter outputs, switch gate drive |
| RE | input | analog | reference electrode sense, no DC current |
| CE | output | analog | counter electrode drive, ±20 nA pulses |
| VREF | input | analog | set point, WE − 0.2 V |
| IBIAS | input | analog | 5 nA sunk into the pin |
| CLK | input | VDDA | 25 kHz, 50% duty |
| RST_N | input | VDDH | asynchronous reset, calibration runs on release |
| CAL_SEL[1:0] | input | VDDH | calibration window of 128·2^k cycles |
| WIN_CYCLES[16:0] | input | VDDH | window M in cycles, clamped to at least 128 (2500 is 100 ms) |
| KF[15:0] | output | VDDH | p0/n0, unsigned Q2.14 |
| NF[35:0] | output | VDDH | Kf·n − p of the last window, signed, 14 fraction bits |
| IEST[15:0] | output | VDDH | Nf·20000/M, signed, in pA |
| P_COUNT, N_COUNT[16:0] | output | VDDH | counts of the last window |
| VALID | output | VDDH | one clk_h period after each window's result |
| CAL_BUSY, FAULT | output | VDDH | calibration running; no lock, or a zero p0 or n0 |

Each window starts after a limit-cycle marker (a down decision that follows an up decision) and ends on the first marker at or after WIN_CYCLES periods, or 64 periods later if none comes. M is the window's actual length, P_COUNT + N_COUNT, and IEST divides by it. The host holds RST_N low whenever the clock is stopped, because a stopped clock leaves one source on and only reset keeps it off the cell.

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| VDDA | 0.45 V | 0.5 V | 0.6 V |
| VDDH | 1.08 V | 1.2 V | 1.32 V |
| Temperature | 0 °C | 27 °C | 60 °C |
| Clock | | 25 kHz | |
| IBIAS | | 5 nA | |
| Faradaic current (specified range) | −5 nA | | +10 nA |
| Cell | Randles, 4 nF double layer, 2 kΩ solution, 10 kΩ to RE | | |

The corners are typical (tt, 0.5 V, 27 °C), slow (ss, 0.45 V, 0 °C, worst-case passives) and fast (ff, 0.6 V, 60 °C, best-case passives).

## Results

Every figure below comes from run "CI 2026-12-23", the whole of CI on a clean clone of commit 7b89499 (`signoff run signoff/jewelo.toml` and `signoff run signoff/core.toml`), unless the table or the next paragraph says otherwise. Three views are given. The block testbenches run the schematic blocks. The whole-circuit testbenches run the extracted core (input stage, sources, switches and cal_cap as drawn) with decision_ff, the level shifters and the logic's buffers as hand-written netlists, and the logic in Icarus through d_cosim. The model runs on block parameters that its own bench takes at the same corner.

The model rows at typical and fast come from run "CI 2026-12-23b" on commit e8b719f, where the model takes its calibration charges from the gain testbench. So the whole-circuit and model figures at typical and fast are of the circuit before the new sources. The figures of the sources as shipped (the 16u x 8u PMOS diode and copies and the reference and feed of sixteen rungs) are these: the slow whole-circuit figures and the slow agreement, from run "slow 2026-12-24" (the loop runs, the start-up run and the agreement bench at slow on the extracted core); the slow model figures and the two stand-ins, from the model bench alone in run "model slow 2026-12-24" on commit f58a6a6; the unit currents and the pattern dependence, from the sources testbench at each corner in run "sources 2026-12-24b" on the same commit; and the pull-up charge, from run "gain 2026-12-24".

| Figure | Limit | View | typ | fast | slow |
|---|---|---|---|---|---|
| WE − mean RE, −5 / 0 / +5 / +10 nA | 200 ± 20 mV | extracted | 200.09 / 200.01 / 199.94 / 199.91 mV | 200.09 / 200.01 / 199.94 / 199.96 mV | 200.12 / 200.02 / 199.94 mV / run stopped (model stand-in 199.86 mV) |
| estimate error, −5 / 0 / +5 / +10 nA | ±5% of span | extracted | +0.13 / 0.00 / +0.39 / −0.01% | +0.51 / 0.00 / −0.42 / −1.31% | +0.26 / 0.00 / −0.40% / run stopped (model stand-in −0.51%) |
| estimate error at +5 nA, 16-phase mean | | model | +0.16% | −0.27% | 0.00% |
| model against transistors at +5 nA | 3% of span | model | 0.24% | 0.15% | 0.40% |
| INL, 100 ms windows, −5 to +10 nA | 0.5% of span | model | 0.024% | 0.029% | 0.013% |
| input-referred noise, 300 windows of 100 ms | 100 pA at fast (40 pA stretch) | model, .noise estimate | 8.0 pA | 8.2 pA | 9.2 pA |
| pull-up charge on cal_cap, mean and 3σ of 30 mismatch samples | ±4.5% | schematic | −3.27 to +3.69% (mean +0.21%, σ 1.16%) | | |
| zero-load residual, 8 mismatch samples | ±2% of span | extracted | −0.53 to +0.04% | | |
| uncalibrated residual, same samples | printed | extracted | −1.54 to +6.69% | | |
| limit-cycle band (ripple_mv) | 2 mV | extracted | 0.64 mV | 0.40 to 0.60 mV | 0.81 / 0.84 / 0.79 mV at −5 / 0 / +5 nA; +10 nA run stopped |
| VDDA power at 0 nA | 35 nW at typ | extracted | 21.9 nW | 52.5 nW | |
| lock_cycles after a supply ramp | 16 | extracted | 1 | 1 | 2 |
| unit current, pull-down / pull-up | 20 nA ± 2% | schematic | 19.98 / 20.00 nA | 19.74 / 20.01 nA | 20.09 / 19.92 nA |
| pattern dependence of the unit charge | 0.3% | schematic | 0.21% | 0.27% | 0.16% |
| input stage gain, pole | 20 dB, 5 kHz | schematic | 25.9 dB, 42.5 kHz | 22.4 dB, 161 kHz | 26.6 dB, 6.5 kHz |
| input-referred sampled noise of the input stage | | schematic, .noise estimate | 114 uV | 139 uV | 111 uV |
| decision_ff noise per decision, at its input | | schematic, .noise estimate | 630 uV | 778 uV | 606 uV |
| logic testbench: mismatched windows, windows compared | 0, at least 100 | RTL in Icarus | 0 of 148 | | |
| reset test: unknown bits, bits read | 0, at least 16 | RTL in Icarus | 0 of 848 | | |
| routing violations, worst slack at slow and fast with 5% derate | 0, ≥ 0 ns | routed logic | 0, 0.265 ns (slow), 0.085 ns (fast) | | |

At slow the loop runs at −5, 0 and +5 nA, the start-up run and the agreement bench's transistor loop finish and meet their rows, and the raw RE peak-to-peak of those loop runs is 0.84 to 0.89 mV against 5 mV. The slow +10 nA run stops (Known limits, below), so the table gives the model's stand-in for that load.

## Curves

RE, cal_cap and the decisions through start-up and calibration at typical, 0 nA (`make cal`, run "cal 2026-12-23", extracted core). During calibration the loop runs on cal_cap in steps of 40 mV, and the limit cycle drifts by one step about every hundred periods because the pull-up unit is about 1% stronger than the pull-down. KF read 0.99219 (p0 = 128, n0 = 129) and the cell was connected at 11.66 ms, where RE settles into a band of three unit steps (0.2 mV each).

![Calibration](plots/calibration.png)

Estimate error against load at each corner, the whole circuit (points) and the model's 16-phase mean (lines), from run "CI 2026-12-23" (doc/figures.py).

![Estimate against load](plots/estimate_against_load.png)

Input-referred noise against window length at typical, 0 nA, from the model with its .noise estimate (`make sweep`, run "sweep 2026-12-23"). Up to about 1 s the spread is that of the counts themselves, one count of the window divided by √12 and a little more, and it falls as 1/M. The dynamic range over 30 nA is 72.7 dB at 100 ms and 103 dB at 3 s.

![Noise against window](plots/noise_against_window.png)

Nf against load over 100 ms windows at VDDA of 0.45, 0.5 and 0.6 V, from the same run. The units are mirrored from IBIAS, so the sensitivity stays at 125.8 to 126.2 counts per nA.

![Nf against load](plots/nf_against_load.png)

The drawn core, 129.5 × 124.2 um.

![Core layout](../layout/core_layout.png)

## Known limits

- The slow +10 nA whole-circuit run stops in ngspice with "timestep too small" 0.32 us after its supply ramp ends, before the clock starts (run "slow 2026-12-24"). That stop was not traced. So re_hold, estimate, stability and ripple_raw have no slow +10 nA figure and stay open in signoff/pending with reasons that start with 'tool:'. The slow −5, 0 and +5 nA runs meet those rows (Results).
- The pull-up charge on cal_cap sets the gain of the estimate. Over 30 mismatch samples at typical it has a mean of +0.21% and a sigma of 1.16%, a figure of 3.69% against the 4.5% budget (run "gain 2026-12-24", schematic).
- One period of the whole-circuit testbench costs 0.7 to 0.8 core-seconds against a budget of 0.3.
- A load beyond the unit current never locks. FAULT is set after 4096 periods and windows still run.
- Resting the cell while the logic calibrates moves RE by about 29 mV at +10 nA (the cocotb testbench's drifted-cell case). The lock rule waits until the loop has found both signs again, and polarizing a fully rested cell takes about 40 ms (0.8 nC at 20 nA).
