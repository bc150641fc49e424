Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan. Each finding below was worked as a concrete case, the plan was changed, and the change is covered by a test or a run. No limit of the specification was eased. Findings D8 and D9 come from a second review of the plan, D10 to D16 from the review of the first circuit and its changes, D17 and D18 from the review of the drawn core, and D19 to D24 from the review of the model, the gain testbench and the plan of the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At slow and +10 nA, p decisions are taken at 0 to 0.1 mV of overdrive, so with a latch time constant near 1 us each p pulse starts about 1.9 us late (about 480 pA at +10 nA). Calibration on cal_cap, at 40 mV of overdrive, cannot see it.
     - high
     - decision_ff retimes its decision on CLK fall, so the sources and level shifters see only the retimed dp and dn.
     - Row ``ff_edge_shift`` (decision_ff testbench, pulse edge at 0.1 mV against 3 mV of overdrive, every corner) and the ``estimate`` row at +10 nA.
   * - D2
     - The cell is open for about 290 periods of reset, lock, calibration and division. With a constant faradaic source RE drifts 29 mV at +10 nA, and a 560-period run ends before its first window.
     - high
     - The testbenches turn the faradaic source on when the loop connects the cell. The lock rule ignores the first two decisions after any swap.
     - The loop rows at every load (``re_hold``, ``estimate``, ``stability``), and the cocotb logic testbench's drifted-cell cases (+10 and −5 nA while the cell is open, RE 29.5 and 14.7 mV off at connection), whose later windows must agree with the model's sequencer and the load.
   * - D3
     - Windows of 128·2^k cycles never give 100 ms (2500 cycles), and a 3 s window needs 75,000 cycles.
     - medium
     - WIN_CYCLES[16:0] sets the window in cycles, counts are 17 bits, NF 36 bits, and IEST = Nf·20000/M uses the shared divider.
     - The Icarus logic testbench runs 2500-cycle and clamped 100-cycle windows. The cocotb logic testbench (row ``logic_bench``) runs windows of 256, 2500 and 75,000 cycles and WIN_CYCLES of 0, 1, 100 and 127, and the model's ``noise`` and ``inl`` rows use 2500-cycle windows.
   * - D4
     - With RST_N released before a slow VDDA ramp, a fixed 16-period wait ran out with cal_cap five steps below VREF, Kf read 3.9% high and the zero-load residual was 390 pA.
     - medium
     - Calibration starts only after the lock rule holds on cal_cap, and FAULT is set if it does not within 64 periods.
     - Row ``startup``, and the recorded run ``make startup-late`` (slow corner, VDDA ramped over 5 ms after reset release), which gave the same p0, n0 and KF as the normal slow start-up (README).
   * - D5
     - RE sits anywhere in a band two unit steps wide, and a fixed calibration length leaves p0 off by up to a count, so the estimate at +10 nA summed to 790 pA against 750 pA.
     - medium
     - Calibration counts between two decisions at the same limit-cycle phase, the window term is budgeted at two counts and the unit current is held to ±2%.
     - Rows ``estimate`` and ``residual``. The loop testbench prints p0, n0 and RE at both window edges.
   * - D6
     - Model and transistors quantize independently, so at +5 nA they can differ by 9 counts (4.7% of span) with perfect parameters.
     - medium
     - The model reports its mean over 16 start phases of the limit cycle.
     - Row ``model_agreement``: the model bench runs the transistor loop at +5 nA and prints the distance of the model's 16-phase mean from it. At slow its transistor loop stops like the other slow loop runs (D10), so that corner is open.
   * - D7
     - With drift, runs reached 850 to 1,570 periods and about 111 core-minutes, and a circuit fault aimed at a 12-point row added 57 more.
     - medium
     - Runs are about 600 periods, one period must cost at most 0.3 core-seconds, and circuit faults aim at single-point rows.
     - The loop testbench prints ``core_s_per_period`` on every run and the README records it. CI prints its own time.
   * - D8
     - Only the four leaf blocks are drawn and checked. A drawn core that swaps outp and outn between the input stage and its pins gives positive feedback, yet every leaf passes DRC, LVS and its own row, and the loop testbench still uses the hand-written core.
     - high
     - The core is drawn as one cell with its own layout key, checked by DRC and LVS, and its extracted netlist is used in the loop testbench for ``re_hold``.
     - ``signoff run signoff/core.toml``: DRC and LVS of the core cell, its unit-current row on the extracted netlist, and the fault that swaps outp and outn in the drawing script, which LVS catches. The loop and start-up testbenches run the extracted core.
   * - D9
     - At zero load with the pull-up 1% stronger, the limit cycle runs down-down-up-up, so "after a down decision" names two phases. Calibration can start after the second down and stop after the first, giving KF = 1.000 against a true 0.990, and a window can then read 312 pA against the 300 pA limit.
     - medium
     - Calibration counting starts and stops only after a down decision that follows an up decision. Even so Kf is good to one count of n0, not half a count, because RE can slip by a whole 40 mV step between markers. The residual budget is 234 pA with one count of Kf and two counts of window edges.
     - The Icarus logic testbench phase case (nine start phases, pull-up 1% stronger). The residual row over the mismatch run.
   * - D10
     - Whole-circuit runs stop with "timestep too small" at clock edges. In the landed CI 9 of 12 corner-load runs and 4 of 8 mismatch samples stopped. The kit's MOS model has no Newton voltage limiting, so an iterate that runs away to tens of volts returns NaN, and every retry of the step starts from that NaN.
     - high
     - The clock ramps are ten 10 ns steps of ten pulse sources in series, so every step of the ramp is a breakpoint and no time step spans an edge. A PWL with a vertex every 10 ns and repeated with r= was tried first, and after a rejected step at its repeat point ngspice evaluated it at 0.4 V instead of 0, which was the cause of the stops. The level-shifter outputs carry the logic's input buffers and their wiring as load. The supplies ramp in forty steps, and zero-volt pulses with 5 ns and then 25 ns edges put breakpoints through each decision, to 1.2 us after each CLK ramp, in every period.
     - Every loop, start-up and mismatch run of ``signoff run signoff/jewelo.toml``, one corner at a time in doc/failures.md and the whole CI run. Typical and fast finish, and so do the eight mismatch samples in the latest run. At slow every loop and start-up run finishes but +10 nA, which stops 0.32 us after its supply ramp (run "slow 2026-12-24"), and its rows are listed as open with reasons that start with 'tool:'. Which runs stop changes with every change of the trajectory.
   * - D11
     - With any XSPICE device in the circuit ngspice cuts trtol from 7 to 1 for the whole circuit, which made every loop run 1.5 times slower.
     - medium
     - ``set xtrtol=7`` in the [spice] init list keeps 7. Three stopped mismatch runs repeated with trtol 1 stopped too, at other times, so trtol 1 is no cure for D10.
     - The cost per period printed by every loop run (``core_s_per_period``).
   * - D12
     - At slow the DC operating point leaves the latches and level shifters metastable, with dn_h and dp_h at the input bridge's threshold, and ends with "Too many analog/event-driven solution alternations".
     - high
     - Whole-circuit benches start from supplies at 0 with reset held (10 us ramps in the loop testbench), and the cell starts at equilibrium by its initial conditions.
     - Every slow loop row.
   * - D13
     - At fast and 0 nA ripple_mv was 3.36 mV against 2 mV, but the excess was 3 ns kickback spikes on RE (sense amplifier at the CLK rise, sources at the fall), not the limit cycle.
     - medium
     - ``ripple_mv`` is the peak-to-peak of RE sampled 0.5 us before each CLK fall over the window. The raw peak-to-peak is printed beside it as ``ripple_raw_mv`` with a budget of its own (5 mV).
     - Rows ``stability`` and ``ripple_raw`` at every corner and load, and the post script's band tests.
   * - D14
     - The self-biased input stage falls to 0.71 nA at slow, where its output pole with the sense amplifier as load is about 0.5 kHz, a lag of several periods that widens the limit cycle and gave +3.1% of span at slow and 0 nA.
     - high
     - Gain is traded for bandwidth at every corner, keeping at least 20 dB. The outputs are drawn short, since the first drawing put 38 to 43 fF of wiring on them and the pole at slow fell to 3 kHz.
     - Rows ``input_pole`` and ``input_step`` (slow step response within one period) with the extracted wiring as load, and the input stage gain and common-mode rows at every corner. The stability and estimate rows at slow are open while the slow loop runs stop (D10).
   * - D15
     - At fast and 0 nA the limit cycle spans three unit steps, so the two edges of a fixed-length window add three counts. With one count of Kf the zero-load residual is 312 pA (2.08% of span) against 300 pA, and mismatch sample 8 of the landed CI gave -2.07%.
     - high
     - Each window starts after a limit-cycle marker and ends on the first marker at or after WIN_CYCLES periods (or 64 periods later without one, with no FAULT). IEST divides by the actual length M = P_COUNT + N_COUNT. The edge term is one count, 156 pA in all with Kf.
     - The logic testbench's end-marker case (81 start phases at zero load, pull-up 1% strong) and its stuck-cell case, the loop post script's cross-checks, and the ``residual`` row over the mismatch run.
   * - D16
     - 22 loop runs and 3 start-up runs of about 612 periods at about 1 core-second a period are 15,300 core-seconds, 127 minutes on a 2-core machine, over CI's 120 minutes.
     - high
     - Start-up runs end 40 periods after reset release, once the lock rule has held on cal_cap, and loop runs end at their first VALID. The whole-circuit testbenches use the default 10 fC charge tolerance instead of 1 fC, which gave the same counts and 23% less time per period, and a relative tolerance of 1e-3 instead of 1e-4, which took another 40% off. Each dummy column of the core is one device, which took 14% more. A period still costs 0.71 to 0.80 core-seconds with eight runs sharing the cores, so the cost row of the pending list stays open.
     - The cost per period printed by every loop run, and CI's time and core-seconds in the README.
   * - D17
     - The estimate is counted in pull-up units, so the pull-up charge that the calibration sees on cal_cap is the block's gain, and its mismatch is a gain error. With one 2u x 1u PMOS diode the pull-up had a sigma of 4.0% over 30 samples, which puts a die under two sigma outside the estimate row at +10 nA.
     - high
     - The gain testbench delivers pulses onto 20 pF through the calibration switch and onto the cell through the CE switch and prints both unit charges. The pull-up's mirror was rebuilt (D19): five equal 16u x 8u PMOS devices, reference and feed ladders of 320 um2 drawn ABBA, and PMOS steering of the copies.
     - Row ``gain_mismatch`` (30 samples at typical), ``bias_recovery`` at every corner, the unit rows, and ``make worst-die`` outside CI.
   * - D18
     - Every slow whole-circuit run stops in a sense-amplifier decision (D10), so the slow rows have no transistor figure.
     - high
     - The ``model`` bench runs only the block testbenches and the model at the corner, and prints the slow loop's figures as model figures. ``make standin-check`` holds the model to what the stopped slow runs reached.
     - Rows ``re_hold_standin``, ``stability_standin``, ``estimate_standin``, ``function_standin`` and ``startup_standin`` at slow, beside the 'tool:' rows of the pending list. The locked ``inl`` row has its own slow figure from the same bench.
   * - D19
     - At typical and +10 nA on the extracted core, three of seven finished mismatch runs missed the estimate row (down to -7.11% of span) with KF 8 to 9% low, because a pull-up 7.5% strong moves the estimate past 5% and the pull-up's sigma was 4%.
     - high
     - The pull-up is chosen on the estimate over mismatch and the INL. The PMOS diode and copies are five equal 16u x 8u devices, the reference and feed 16-rung ladders of 2u x 10u (320 um2 each, drawn ABBA about one centroid), and the copies are steered by a PMOS pair whose common node rests at one Vsg in both states, so their drain capacitance no longer sets the pattern dependence. Gain figure 3.69% (mean +0.21%, sigma 1.16%), pattern dependence 0.16 to 0.27%, INL 0.013 to 0.017% of span.
     - Row ``gain_mismatch`` (30 samples at typical) and ``unit_pattern``, ``bias_recovery`` and the unit rows at every corner; ``make mismatch`` (the loop at typical on the extracted core at -5, 0, +5 and +10 nA over the eight samples), recorded in the README with every die's estimate error and whether its run finished; ``make worst-die``.
   * - D20
     - The sixteen-unit diode was kept out because 7 of 10 loop runs on its extracted core stopped, against 0 of 14 for the single diode, and no mechanism was found. Every change of the circuit moves every trajectory.
     - high
     - Circuits are decided on their circuit figures. The stops are traced to the first runaway node with a debug copy of the kit's model outside signoff, and the stop rate (runs finished over runs started) is recorded with each design over the mismatch set.
     - The stop rates of ``make mismatch`` before and after the pull-up's change, recorded in the README; the traces in Design failures.
   * - D21
     - Splitting the agreement with transistors off the model bench could lose the met typical and fast figures of ``model_agreement`` without a failing row, since its pending key covers every corner.
     - medium
     - The lock takes the row from ``agreement.agree_pct``. The ``agreement`` bench runs the block testbenches, the model and the transistor loop at +5 nA; the ``model`` bench runs the model alone, so it finishes at slow and gives the slow INL. The pending reason names the slow corner alone.
     - ``agree_pct`` at typical and fast in CI's report.
   * - D22
     - A listed macro would hide its leaves' layouts, so the block testbenches of drawn blocks could run schematics lighter than the drawing while reported as drawn.
     - high
     - Belongs to the drawing of decision_ff, the level shifters and the macro, which is not done yet. Today only the core is drawn, its blocks are not listed with layouts, and every testbench's cells.spice shows the extracted core or the schematic blocks with their estimated wire loads.
     - Open with the drawing of the decision path.
   * - D23
     - CI took 15,277 core-seconds on eight cores, over the 12,000 that two cores allow, and drawing more adds to it.
     - high
     - The INL fault and the model bench run no transistor loop, the sources' fingers are wide so that the extracted core has 128 transistors, and each dummy is one device. CI prints its core-seconds and every loop run its cost per period, so the budget is scaled by the machine's period cost.
     - CI's time and core-seconds, and the loop's cost per period, in the README.
   * - D24
     - A drawn decision_ff can add enough load on outp and outn to take the input stage's slow pole below 5 kHz (6.47 kHz today, about 7 fF a side of margin).
     - medium
     - Belongs to the drawing of the decision path, which is not done yet: a row on the macro's extraction, and a budget of 7 fF a side with a shield between outp and outn.
     - Open with the drawing of the decision path; today the ``input_pole`` and ``input_step`` rows with the core's extracted output wiring plus 3 fF.
