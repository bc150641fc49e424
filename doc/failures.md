# Design failures

Each entry is a failure met while building Jewelo, with its cause and the fix that went in.

## Input stage outputs pinned to ground at the slow corner
The first cut used a 4/2 um inverter PMOS and a single 0.5/10 um NMOS. At ss, 0.45 V and 0 C the outputs sat at 13 mV and the gain was 1. The PMOS, with its gate at VREF, was far weaker than the NMOS, so the rail went to VDDA and the PMOS still could not carry the current. The fix is a wide 6/1 um PMOS and three 0.25/10 um NMOS in series, which lowers the current to about 3.5 nA a side at typical and lets the PMOS run at a VSG near 0.15 V.

## Input stage gain collapsed at the fast corner
With a 1/2 um split header the output common mode followed VDDA, so at ff, 0.6 V and 60 C the outputs sat 40 mV below the rail and the gain fell to 3.5. The header sets the output common mode at VDDA minus its own VSG, and a strong header has a small VSG. Making both halves long and narrow (0.4/8 um) raises their VSG to about half of VDDA. The worst gain over the corners and the supply crossings is now 28 dB (ff, 0.6 V, 60 C).

## Gated mirror copies kicked the bias line
The first sources switched the mirror copies fully on and off. Each edge moved ibias by about 10 mV, and the unit charge of an isolated pulse differed from one inside a run by 10.8%. The copies now conduct all the time and are steered, either onto out or into an idle path (from VDDA for the sink, into a PMOS for the pull-up).

## Single 10 um sink devices read 10 to 15% high at the fast corner
At ff and 60 C the reference diode sits at only 0.05 to 0.15 V, where it is not saturated and DIBL is strong. Each unit is now a stack of eight 1/10 um devices (the models stop at L = 10 um), with matched cascodes on the reference and the PMOS feed so all stacks see the same drain voltage.

## Pull-up current low at the slow corner
With PMOS units of W/L = 1 the NMOS feed had only 0.13 V across it at VDDA = 0.45 V, and the pull-up read 2.6% low. W/L = 2 with the feed cascode gives -1.5%. The pull-up switch also had to grow to 4/2 um to pass 20 nA with out at 0.24 V, where an up pulse on cal_cap ends at slow.

## Idle paths of the sources leaked at the fast corner
NMOS idle and parking devices with Vgs = 0 leaked about 1 nA at ff and 60 C and took 4.8% off the pull-up. The pull-up idle path is now a PMOS with its well on its source, and a two-device idle path that could not carry 20 nA at 0.45 V was replaced by one device.

## Gate tunnelling through the calibration switches
With 1.1 V across the oxide, switches of L = 0.5 um tunnelled 0.2 to 0.45 nA each at ff and 60 C, about 5% of the unit current, into ccal during calibration and into CE during measurement. The switches use the minimum 0.13 um length, where the gate current is about 3 pA. This is the one exception to the 0.5 um minimum on the VDDA side.

## Pattern dependence of the sources is 0.45%, not 0.3%
Every pulse that starts a run carries a fixed extra charge. Between pulses the pull-up's internal node rests about 58 mV above out (0.26 V against 0.20 V at typical), and the sink node rests at VDDA less a threshold, so each first pulse shares about 5 fC with out and kicks pbias. Five attempts to park the idle current closer to out (an NMOS diode park node of two sizes, cross-coupled idle gates, a smaller pull-up switch, larger PMOS units) moved the figure between 0.26% and 1.97% at one corner or another, and none met 0.3% at all three. A park level within about 10 mV of out at every corner needs a replica of out, which costs 5 to 10 nA. The figure stays open in the pending list.

## Pull-up mismatch of 4.3%
Over eight mismatch samples at typical the pull-up current has a sigma of 4.3% with 2/1 um PMOS units, against 0.6% for the pull-down. 12/6 um units bring it to 1.25% but double the pattern dependence (1.06%), because the larger drain capacitance shares more charge. The 2/1 um units stay for now, and the trade is open.

## decision_ff hysteresis from the SR latch load
A NAND SR latch hung directly on the sense amplifier's internal nodes loaded them unequally, depending on the state it held, and the decision at +0.9 mV came out wrong. Equal minimum inverters now buffer both nodes, and a NOR SR latch follows them.

## decision_ff power bench never alternated at the fast corner
The ±10 mV input square wave, fed through 1 GOhm and 30 fF, had not settled from its start-up step when the power window began, so every decision went the same way. This was a fault in the testbench. It now uses ±30 mV with no start-up step, and measures over 165 to 325 us.

## vvp crashed on start
Icarus 13 crashed on initialised locals declared inside a loop of an automatic function, and on a fork with join_any inside an automatic task. The locals are now declared at the top and assigned, and the fork became a bounded wait loop in the testbench.

## Logic figures merged with ngspice's progress line
ngspice prints its progress with a carriage return and no newline, so the first `p0 = ...` line from the logic was glued to it and could not be read. The d_cosim wrapper prints an empty line before each group of figures.

## Kf is good to one count of n0, not half a count
At zero load and with the pull-up 1% stronger, two of nine start phases gave KF = 0.98456 against a true 0.99010. RE drifts across a whole 40 mV step between slips of the limit cycle, so the two down-after-up markers that bound the count can differ by one step. The residual budget now carries one count of Kf (78 pA) beside two counts of window edges (156 pA), 234 pA against the 300 pA limit.

## Loop testbench cost over budget
With `tran 0.2u` ngspice kept its step below 0.2 us, so each 40 us period took at least 200 time points before any edge was resolved. The testbenches now use a 1 us print step. About 240 time points a period still go to the two clock edges (the sense amplifier, three level shifters and the bridges). With the final sources (70 transistors, most of them in the eight-device stacks) one period costs about 0.85 core-seconds alone and 1.41 to 1.61 with eight runs sharing the cores (run "CI 2026-12-22"), against 0.3.

## The Icarus shim reported a time reversal
With the logic on a 1 ps grid and d_cosim's default 1 ns output delay, the shim printed `Error: time reversal` when the logic answered the clk_h edge of reset release, which voids a sign-off run. d_cosim advances the logic after every accepted step, and an answer that comes later than the output delay makes it cut back the step that ngspice has just taken, after VVP has already run ahead. The output delay is now 1 us, longer than the largest time step, so every answer is handed over without a cut. A try with the logic on a 1 us grid instead made things worse, since VVP's time then lagged ngspice's by up to a microsecond.

## Whole-circuit runs stopped with "timestep too small" at clock edges
Loop and start-up runs stopped with "timestep too small" near a CLK edge, at random corners, loads and mismatch samples, and no option tried in the first circuit (shunts, chgtol, trtol, the d_cosim delay, smooth clock edges) brought the stops to zero. The kit's MOS model runs through OSDI and has no Newton voltage limiting, so an iterate that runs away returns NaN, and every retry of the step starts from that NaN. Writing each 100 ns clock ramp as a PWL with a vertex every 10 ns (repeated with r=) and ramping the supplies from 0 with reset held did not help. With them, 4 of 5 typical runs at +5 nA stopped (the nominal run finished; samples 1 to 4 stopped at 4.38, 10.02, 9.98 and 0.14 ms). The same three samples with trtol 1 stopped at other times (18.02, 16.02 and 8.74 ms). Loading the level-shifter outputs with the logic's input buffers and 20 fF of wiring left 8 of 9 stopped.

The cause was found with a copy of the kit's PSP model, compiled the same way but with a print of the terminal voltages of every device evaluated in a short time window (a diagnostic outside the project, since signoff loads the kit's own model). Every stop came in a step that arrived at the start of a CLK rise, a vertex where the PWL repeats, and in the repro of sample 4 (stopped at 140.314 us, 6 s of simulation) the clock node converged to 0.40 V at that time point instead of 0. After a rejected step at the repeat point, ngspice evaluated the repeated PWL on the wrong segment (0.4 V is 0.8 of VDDA, a vertex of the falling ramp), so the whole clocked circuit switched within one time step and the Newton iterates ran to hundreds of volts. Accepted points of the same PWL in a deck with only a resistor read 0 at every repeat, because no step is rejected there.

The clock is now ten pulse sources in series, each giving a 10 ns step of the ramp, with the same waveform and a breakpoint at every 10 ns vertex, and no PWL repeat. The repro of sample 4 ran through, and so did the nine typical runs at +5 nA (nominal and eight mismatch samples) that had stopped, every one to its first VALID (run "typ +5 nA, 2026-12-22", `signoff sim signoff/jewelo.toml loop --corner typ --at iload=5n`, schematic). Their window estimates lay between -2.39% and +3.03% of span (nominal -0.26%), with ripple_mv 0.59 to 0.63 mV. The whole set of corners, loads and samples is in the README.

## Unloaded level-shifter outputs
clk_h, dn_h and dp_h drove nothing but the input bridges of the logic, about 1 fF of junctions. On the debug copy of the model they were where many Newton excursions first showed. The benches were also wrong to leave them bare, since every block must be loaded by its next stage. The potentiostat now carries 20 fF of wiring on each of them to the logic's edge, and the loop testbench puts the logic's input buffers (sg13g2_buf_1 on VDDH, with 10 fF of flip-flops and clock tree) between them and the bridges. The level-shifter testbench carries the same load, and its slow delays rose to 0.052 us (rise) and 0.131 us (fall) against 5 us.

## Loop period cost with a 1 fC charge tolerance
The first circuit ran with `chgtol=1e-15`, tried against the stops above. On the whole circuit it set the time step of every small node, and 24% of the time points were rejected. The loop and start-up testbenches now set the ngspice default of 10 fC, while the block testbenches keep 1 fC for their fC-level figures (pattern dependence). On the nominal typical +5 nA run the counts, KF and IEST were identical at 1, 10 and 100 fC, WE - mean RE moved by 4 uV, ripple_mv by 0.02 mV and ripple_raw_mv from 0.90 to 0.83 mV (0.78 at 100 fC), while one period cost 1.43, 1.10 and 0.82 core-seconds with three runs sharing the machine.

## Input stage bandwidth at the slow corner
The self-biased input stage fell to 0.71 nA at slow, where its output pole with the sense amplifier as load was about 0.5 kHz. A first differential load, two long NMOS with gates on VREF and RE across the outputs, met the three corners (26.3 dB, 7.3 kHz at slow), but its conductance follows the output common mode, about 0.33 V below VDDA. At slow the pole fell by about e for every 20 mV of VDDA (3.1 kHz at 0.47 V, 0.47 kHz at 0.6 V), and it gave 18.4 dB at fast, 60 C and 0.45 V. The load now is current-fed: one more 0.4 um PMOS finger on each input carries 1/15 of the stage current into a node mid, and two diode-connected NMOS return it to the outputs. Their conductance is their current over Ut, a fixed share of the stage gm at any corner, so the gain stays at 22 to 27 dB and the pole at 7.4 kHz or more. Ratioed PMOS must share their finger width: 0.15 um copies drifted from 0.46 to 1.4 times their ratio between slow and fast, while 0.4 um copies held within 4%.

## Input stage testbench readings
The gain was read as the peak of the derivative, which finds the higher gain a few mV off balance (42 dB where the gain at balance was 23 dB). It is now read at the balance point. The common-mode current step was still on during the new input step and moved the balance point by about 0.1 mV at slow, so 9 of 30 mismatch samples found no crossing; it is removed before the input step.

## Window edges anywhere in the limit cycle
A window of exactly WIN_CYCLES periods could end anywhere in a limit-cycle band three unit steps wide, and with one count of Kf the zero-load residual reached 312 pA against 300 pA (mismatch sample 8 of the first circuit's CI gave -2.07% of span). Each window now starts after a limit-cycle marker and ends on the first marker at or after WIN_CYCLES periods, and IEST divides by the actual length. In the logic testbench's behavioural loop at zero load with the pull-up 1% strong, over 81 start phases (243 windows), the worst window error fell from 155 pA to 78 pA.


## Drawn wiring on the input stage outputs
The first drawing of the core put the 14 fingers of each input PMOS side by side in one 98 um row, ABBA interleaved, so outp and outn each ran a 103 um Metal3 track over the row, three more tracks over the other rows and a 44 um Metal4 column to the pins. Extraction gave 38 fF on outp and 43 fF on outn, where the schematic had assumed 4 fF. With that load the input stage's pole at slow fell to 2.97 kHz against 5 kHz, and its step response to 37.5 us (42.8 us in the worst mismatch sample) against one 40 us period. Magic's IHP deck gives about 0.065 fF/um of fringe to substrate on a Metal3 wire before any coupling, so only length helps. The stage is now drawn about 34 um square: each PMOS pair as a 2×2 common-centroid block of stacked 7-finger columns between dummies, the NMOS stacks as one interleaved column, and the outputs running straight down on Metal2 to their pins with no spine column. Extraction gives 8.6 fF on outp and 8.0 fF on outn, and the input stage testbench now carries those plus 3 fF to the flip-flop: 6.47 kHz and 17.5 us at slow in run "full 2026-12-22b" (schematic input stage with the extracted wiring as load).

The same drawing first ran ibias in the spine column next to dn, which coupled 21 fF into it, and every dn edge moved the bias by 2 mV. ibias now takes the outer column with VSS beside it.

## Sense amplifier tested at mid-rail, run at 0.12 V
The decision flip-flop had an NMOS input pair, chosen because at mid-rail an NMOS carries far more current than a PMOS in this kit, and its testbench drove it at VDDA/2. The input stage holds its outputs about 0.33 V below VDDA, 0.12 V at slow, where the NMOS pair has 0.12 V of gate drive. At slow and that common mode a 1 mV decision took 5.3 us instead of 0.4 us. The sense amplifier now has a PMOS input pair, as the plan of the blocks had it, with about 0.3 V of gate drive there, and its testbench runs at VDDA − 0.33 V: 1 mV decides in 0.56 us at slow, 0.063 us at typical and 0.009 us at fast (run "full 2026-12-22b", schematic). The SR latch is a NAND latch, since the PMOS sense amplifier rests with both outputs low.

## Loop period cost at a relative tolerance of 1e-4
With the extracted core a loop period cost 1.43 core-seconds alone at typical and +5 nA (run "typ +5 nA 2026-12-22b", `signoff sim`), and 1.8 to 2.5 with eight runs sharing the cores. `rusage all` over the first 150 periods of that run showed 393 time points a period, 21% of them rejected, 3.6 Newton iterations a point and 93% of the time in device evaluation. A histogram of the time points over the clock phase put about 255 of the 304 points of a settled period within 0.3 us of the two CLK edges. Four changes were measured on scratch copies of the run's deck, over its first 62 periods (2.5 ms), or 150 for the dummies. A clock of four 25 ns steps or one 100 ns ramp instead of ten 10 ns steps cut the points by 14% and 19% but not the time (−3% and +4%), a largest step of 4 us changed nothing, and removing the 54 dummy transistors of the extracted core (all four terminals on one rail) took 21% off the time but is no option, since the matching needs them. A relative tolerance of 1e-3 instead of 1e-4 left 190 points a period, 10% of them rejected, and took 40% off the time.

The loop and start-up testbenches now set reltol=1e-3; the block testbenches keep 1e-4. The full-length runs kept their counts and figures within the limit cycle's own spread. At typical and +5 nA (run "typ +5 nA 2026-12-22b" at 1e-4 against run "tolerance 2026-12-22", the whole sign-off with only the tolerance changed) p0 and n0 stayed 128 and 129, n_count moved from 163 to 161 and the estimate error from +0.50% to −0.27% of span, WE − RE stayed 199.94 mV, ripple_mv moved from 0.625 to 0.639 mV and ripple_raw_mv from 0.93 to 0.89 mV. One period now costs 0.84 to 1.00 core-seconds with eight runs sharing (run "full 2026-12-22c"), still above the 0.3 budgeted. Two more full-length runs at typical and +5 nA on scratch copies of the final deck (run "cost 2026-12-22c") measured what is left. The clock of four 25 ns steps cost 0.77 core-seconds a period against 0.83, but the run stopped with "timestep too small" at 11.02 ms, at the end of a CLK ramp, so the ten steps stay. Taking the 30 dummies of the input pair's two replica columns out of the extracted netlist gave the same trajectory to the last digit (WE − RE 199.9342 mV, 590.5 periods) at 0.745 core-seconds a period, 10.5% less. The dummies carry no signal and cost only their evaluation. Each dummy column, beside the input pair and at the ends of the source array, is now drawn as one device as tall as the column beside it, which leaves 125 transistors in the extracted core (12 of them dummies) instead of 167. A period at typical and +5 nA then cost 0.72 core-seconds against 0.83, with WE − RE at 199.94 mV and the same 590.5 periods (run "cost 2026-12-22d", `signoff sim` on the new drawing with two runs sharing the machine).

## Slow runs stopped while the supplies ramped
In run "tolerance 2026-12-22" the slow runs at 0 and +5 nA stopped 6.4 and 6.9 us into the 10 us supply ramp. The repro (1.8 s) showed the steps grown to 0.3 to 0.7 us while the latches came alive (the clock inverters of decision_ff and the level shifters' internal nodes were all moving), with a single straight PWL segment and so no breakpoint in the ramp. The supplies now ramp in forty straight steps, each vertex a breakpoint, and the repro ran through the ramp and on to 12.34 ms, where it stopped during a decision like the other slow runs (below).

## Slow-corner runs stop during a decision
Every loop run at slow stops with "timestep too small" while the sense amplifier is still deciding after a CLK rise, with the clock of ten pulse sources that cured typical and fast (see above). A waveform of one stop on the extracted core (0 nA, stopped at 0.501 ms, repeatable in 33 s) shows the flip-flop's inputs at 0.04 and 0.16 V, one side of the NMOS pair off, o2 falling over 0.8 us and the time step grown to 135 ns. On a copy of the kit model that prints the terminal voltages of every evaluation beyond 3 V (compiled outside the project; signoff loads the kit's own model, and the copy follows another trajectory), the first iterate that ran away held x2, the node between the input device and the cross-coupled device, at −9.45 V. That node floats while the device on each side of it is nearly off, and at slow that lasts for microseconds, so a Newton step across the end of the regeneration has nothing to hold it. On typical and fast corners the decision ends within the small steps that follow the clock's breakpoints.

Three attempts were recorded, each judged by full-length runs at slow and −5, 0, +5 and +10 nA on the extracted core:

1. A 10 fF MIM capacitor on x1 and x2, which should have held them over a step. All four runs stopped (scratch runs with `signoff sim ... loop --corner slow`) (at 4.03 ms, 23.8 us, 1.46 ms and 13.87 ms). The 23.8 us stop, repeatable in 5 s, came 3.5 us after a CLK rise with steps of 0.5 to 0.6 us while o2 fell and the SR latch was about to flip. The capacitors are not in the design.
2. The PMOS-input sense amplifier above, which decides ten times faster at slow. All four runs stopped (run "full 2026-12-22b" and again in CI), 0.2 to 0.8 us after a CLK rise (5.50, 11.14, 13.02 and 15.02 ms), again during the regeneration, with steps of 10 to 57 ns before the one that failed. Each had calibrated (KF = 1.0157 at +5 nA) before it stopped. The change stays, since it is what the block plan asks for and it is faster at every corner.
3. Before the clock was rebuilt, extra breakpoints every 100 ns for 4 us after each CLK rise let slow 0 and +10 nA finish, but −5 nA stopped 4.7 us after a rise, beyond the breakpoints.
4. Breakpoints every 50 ns from the end of each CLK rise to 1.1 us after it, from zero-volt pulse sources, with the sense amplifier's PMOS pair, reltol=1e-3 and the stepped supply ramp. All six slow runs stopped (run "full 2026-12-22c"), 0.29 to 0.63 us after a CLK rise and so inside the grid: at 3.26, 12.30, 13.94 and 18.70 ms at 0, −5, +5 and +10 nA, and 6.90 and 18.94 ms at −15 and +15 nA. A waveform of the 0 nA stop (repeatable in 73 s) shows a decision on an input of 0.27 V during calibration (outp 0.41 V, outn 0.14 V), far from metastable: o2 was rising through 0.1 V, the last accepted step was 56 ns and the failing one at most 9 ns, ending at the next breakpoint. The floating middle nodes of two stacks sat below ground from the coupling of their gates (s2 of the clock level shifter at −0.09 V and w2 of the retiming latch at −0.06 V). The grid stays in the testbenches, since it cost no measurable time.

With the PMOS sense amplifier two of the eight typical mismatch samples stopped as well, at the end of a CLK rise (samples 3 and 4, at 20.78 and 17.30 ms, in run "full 2026-12-22b" and again in CI). The repro of sample 4 (its deck rerun with more nodes saved) stopped at the same time point: the flip-flop's inputs were 5 mV apart, o2 was regenerating and the clock level shifter's latch was flipping in the same 40 ns, with time steps of only 1 to 4.5 ns. Three changes were run on the whole mismatch set or on the sample that stopped:

1. reltol=1e-3 (above, run "tolerance 2026-12-22"): samples 3 and 4 finished, and sample 8 stopped at 8.82 ms, 0.1 us after a CLK rise began.
2. The stepped supply ramp: sample 8 stopped again, at 13.98 ms, 0.1 us after a CLK rise began (scratch run of its deck).
3. The breakpoint grid of attempt 4: sample 8 finished, and sample 5 stopped at 19.14 ms (run "full 2026-12-22c"). Its repro shows the last accepted point 12 ns after the end of the CLK ramp, with steps of 0.3 to 6.6 ns before it, while the sense amplifier resolved 0.5 mV (o1 at 0.16 V, o2 at 0.25 V), setb fell through 0.24 V and the clock level shifter's slow node x rose through 0.75 V.

Each stop came in a step of a few ns, so the step size is not what ends these runs, and every change of the testbench moved the stop to another sample.

With each dummy column drawn as one device the mismatch draws changed too (every transistor draws its own), and all eight samples finished (run "full 2026-12-22d"), while the slow start-up run, which had locked after 2 cycles, now stops 0.29 us after a CLK rise at 1.02 ms. The slow loop runs stopped at other times (3.90 to 20.78 ms), again about 0.3 us after a rise.

So ngspice with the kit's PSP model stops whenever a time step ends inside a regeneration that is slower than the breakpoints around the clock edge, and at slow every decision is. The slow rows that need a loop run stay in signoff/pending with a reason that starts with 'tool:'. The slow corner of each block is signed off by its own testbench.

## CI printed zero core-seconds
.ci/run read `times` through a process substitution, which runs it in a subshell with no children of its own, so the clean-clone run "CI 2026-12-22b" printed 0 + 0 core-seconds after 3275 s. `times` now writes to a file from the script's own shell, and CI fails if that line cannot be read.

## Sense-amplifier noise from one bias point
The first .noise estimate of decision_ff held the input pair's drains at the voltage they reach when the regeneration starts. At slow the pair is deep in triode there, with a transconductance a thirtieth of its peak, so the input-referred noise came out near 10 mV, far more than a decision sees. The noise is now taken at twelve bias points along one decision of the real cell, each weighted by how much a charge put in at that point moves the decision (benches/decision_noise.sp). At slow that gives 606 uV, and charges put in after the first quarter of the window barely reach the latch.

## Calibration measures lost after a control-block transient
benches/calibration.sp first ran its transient in a .control block and kept the start-up deck's .meas lines. ngspice evaluated those once after the transient and again at the end of the control block, and the second time lock_cycles read "failed", so `make cal` printed lock_cycles=none. The measures now run as meas commands inside the control block.

## Model bench logs stayed empty while the loop ran
The model bench started ngspice with its output to a file, so the d_cosim figures and the progress were block-buffered and a 20-minute loop run showed nothing until it ended. It now runs ngspice under `stdbuf -oL`, as signoff does for plain decks.

## Flicker cut into pieces
The model's first noise generator shaped a new sequence every 4096 periods, which drops every flicker component below 6 Hz, the part that moves a 100 ms window most. It was found in review of the code before any figure was taken. Each run now shapes one sequence as long as the run.

## Stock flow spent its time in detailed routing
With the platform's settings the logic (about 4,000 standard cells with taps and buffers) took 10.5 minutes on four cores, most of it detailed routing fighting Metal2 conflicts at the pin vias. One free site on each side of every cell in placement and a Metal2 adjustment of 0.6 on top of the 0.3 on every layer cut the detailed routing from about 22 to 9 CPU minutes. Under signoff the flow gets one core and took 14.5 minutes. A lower or higher placement density, two-site padding, Metal4 as the top layer, a higher utilisation and area-driven synthesis did no better.

## No slip moves the noise row
The model's input-referred noise is 8 to 10 pA at every corner, mostly the counts' own quantization, against 100 pA. A planted slip was sought that moves it past the limit: the pull-down idle path returned to VSS raises it only to 23 pA, and the input stage's own noise would have to grow about fifteenfold. The circuit fault that moves a model figure is therefore aimed at the INL row, which that same slip takes from 0.03% to 1.1% of span.

## A fault aimed at a row that fails at slow
The INL fault was first aimed at the locked inl row. In run "CI 2026-12-23" signoff refused it ("spec:inl fails without the fault too, so it can catch nothing"), because that row has no value at slow, where the model bench's transistor loop stops, and CI failed on it after 5582 s. The fault itself moved the model's INL to 0.74% (typical) and 1.45% (fast) of span. It is now aimed at a row of our own, inl_finished, which holds the same 0.5% at typical and fast, the corners whose model bench finishes.

## The gain under mismatch
The pull-up charge onto cal_cap is the estimate's scale. The gain testbench (benches/gain.sp, 30 mismatch samples at typical, fixed seeds) gave mean +1.68% and sigma 4.03% for the circuit of commit a0b1cff, so the row's figure (mean plus 3 sigma) was 13.8% against 4.5%. A +1 mV gate shift on single devices at typical split the sigma into its sources: the PMOS diode 4.7%, the four copies together 2.5%, the feed stack 1.3% and the reference stack 1.3%, in line with the kit's 2.2 mV·um (PMOS) and 3.9 mV·um (NMOS) threshold mismatch.
Three attempts were run in a scratch copy, each at typical over 30 samples, with the sources testbench at all three corners:
1. The diode as sixteen units in four strings of four, same W/L: sigma 2.88% (2.27% in the project's own device order, mean +0.29%, figure 7.09%). Pattern dependence 0.45% typical, 0.36% slow, 0.39% fast, and the unit currents stay inside 2%. It was drawn, but the loop runs on its extracted core stop (below), so it is not in the design; doc/attempts/diode16.patch holds it.
2. As 1 and each copy as two strings of two units: sigma 1.48%, but the copies' drain width doubled and the pattern dependence rose to 0.58% typical and 0.72% slow. With the reference and feed stacks also four times larger, sigma 1.53%; with the diode at 36 units, copies at nine and the larger stacks, sigma 1.21% (figure 4.74%).
3. Each copy as two units in series (same drain width, W/L 1), the diode as four strings of eight and the reference and feed as two strings of sixteen: sigma 1.94%, mean -1.27% (figure 7.1%), pattern 0.41%, but the pull-up fell to 19.59 nA at slow and 19.55 nA at fast and the pull-down to 19.57 nA at fast, outside the unit rows, because strings of different depth do not match across corners.
The copies set the floor. Their area must grow about twentyfold to reach the budget, and with the drain width held by the pattern dependence only a longer device can add it, which raises Vsg past what slow at 0.45 V leaves for the feed. A cascode on the copies, or a composite copy with a short wide top device and a long one beneath, is the next step. The gain row stays on the pending list, at 13.8% for the committed circuit and 7.09% for attempt 1.

## Calibration switch gate in the gain testbench
The first gain testbench drove calb as VDDH minus the 0/1 pattern level instead of VDDH minus cal, so during calibration the CE switch's gate sat at 0.32 V at fast. It leaked 320 pA from the cell into cal_cap and made kf_cal 0.9866 against the transistor loop's 126/130. Probing the currents into out at each device found it. calb is now VDDH minus cal, and the leakage into cal_cap is 1.9 pA at fast.

## Thirty samples give a loose sigma
The same single-diode circuit gave a pull-up sigma of 4.03%, 5.9% and 7.4% over 30 samples when only the order of its devices in the netlist changed, since each order hands the seeds' draws to other devices. The device-by-device estimate is 5.6%. A design must therefore sit well inside the 4.5% of the gain row, not just inside it on the project's own draws, and the attempts were compared by that estimate as well as by their 30-sample figures.

## A mismatch loop run stopped at typical
The loop testbench at typical and +10 nA on the schematic, with mismatch seed 16 over the whole die and the sixteen-unit diode, stopped with "timestep too small" at 11.48 ms ("trouble with node vref"). The same run with the single-unit diode finished. The next section has what was found after.

## The sixteen-unit diode and the loop runs
The sixteen-unit diode (attempt 1 above) was drawn: its four strings of four sit two on each side of the four copies, so that diode and copies share one centroid, each string's series nodes bridged in Metal1 between neighbours, and the inverter of dn at the row's far end. A first cut ran the source and dnb tracks side by side and coupled 9.2 fF between them (5.2 fF in the committed core); in the recorded drawing dnb keeps an empty track on each side, which left 2.1 fF. Asking for that spacing in a channel that also holds bias lines put the extra supply tracks in the wrong places, and the layout script's own spacing check stopped on a VSS track against ibias: the channel now places its shield tracks after both orderings, and the core of the committed circuit comes out shape for shape as before. `make layout` then gave SIGNOFF PASS (DRC, LVS, core_unit_current 1.08% at slow, the output-swap fault caught), with the core still 129.5 x 124.2 um and node source at 23.8 fF (21.7 fF before).

The loop testbench on that extracted core at typical and fast (`signoff sim signoff/jewelo.toml loop --corner typ` and `--corner fast`, both at once, 16 ngspice runs on 8 cores, run "diode16 loop 2026-12-23") stopped with "timestep too small" in 7 of the 10 runs that ended: typical +10 nA at 3.62 ms, typical -15 nA at 23.86 ms ("trouble with node vref"), typical mismatch samples 2 and 4, fast samples 4, 5 and 7; typical +15 nA and fast -15 and +15 nA finished. The other runs hit signoff's time-out because the two sets shared the cores. The committed circuit, drawn and run the same way at typical on the same machine (run "single diode loop 2026-12-23"), finished all 14 runs, samples 2 and 4 included, with every typical row met as in CI. A repro of the typical +10 nA stop (the same deck with every node saved from 3.615 ms, same time step control, 392 s) stopped at the same time point, 0.42 us after a CLK rise: the sense amplifier was regenerating (o2 rising through 0.33 V, setb falling through 0.22 V) while the clock level shifter's slow node x rose from -0.21 V, the pattern of the slow-corner stops above. The sources' nodes (pbias, source, ibias) were still over the last steps. A first repro with the window given as tstart and tstop ran through, because ngspice's default largest step is a fiftieth of that span, so the repro keeps the original tran line.

So the stop is the known one of ngspice with the kit's PSP model during a decision, but it came in most runs with the new diode and in none with the old, and no mechanism in the sources was found that links them. The diode as four parallel 2u x 4u devices, which has the same area and no series nodes, gave a pull-up of 14.9 to 16.5 nA at the three corners in the sources testbench on the schematic (scratch run "diode 2x4 2026-12-23"; the longer device's threshold differs from the copies'), so it is no way round. The committed design keeps the single-unit diode, whose loop rows are met, and the sixteen-unit diode with its drawing is kept as doc/attempts/diode16.patch. The gain row stays at 13.76%.

## Worst-die probe read cut lines
The first `make worst-die` took each source device's w, l, delvto and factuo from ngspice's `listing expand`. ngspice cuts that listing's long lines and writes its warnings into the middle of them on a shared stream, so the device xref_6 came without its delvto, and on the sixteen-unit circuit xsource_idle's name came out as "nsg1Warning:". The script now takes only the names from the listing, with standard output and warnings kept apart, asks each parameter with `print @device[param]` after an operating point, fails on any device that ngspice cannot find, and checks that the nominal gain testbench with only those devices altered gives the sample's charge back (0.88850 against 0.88851 pC for sample 16).

## The gain under mismatch, fixed
The three attempts above all kept the PMOS units at 2u x 1u and the NMOS units at 1u x 10u, and the copies' drains on node source, which swings between out and the idle level at every run start. The design now takes the area where it sets the gain and moves the swing off the copies:
1. The PMOS diode and its four copies are five equal 16u x 8u devices (128 um2 each, a sixteenth of the old sigma per device). With the diode and copies the same device, they still match across corners, where the four parallel 2u x 4u devices of the diode alone had put the pull-up 17 to 26% low.
2. The reference and the feed are 16 rungs of 2u x 10u (320 um2 each, four times the old stacks), so their ratio to the sink, whose error cancels in Kf, no longer matters for the gain.
3. The pull-up is steered by two PMOS with their gates at 0 when on, so node source rests at one Vsg whichever way the current goes. The copies' drain capacitance then no longer sets the pattern dependence, and the copies keep their headroom at slow with out at 0.25 V (19.9 nA, where the NMOS switch gave 15.7 nA).

In the gain testbench at typical over 30 mismatch samples the pull-up charge on cal_cap has a mean of +0.21% and a sigma of 1.16%, a figure of 3.69% against 4.5% (run "gain 2026-12-24", schematic). The pattern dependence fell to 0.16 to 0.27%, inside its 0.3% budget at every corner. A device-by-device estimate from the kit's mismatch coefficients (2.2 mV·um PMOS, 3.9 mV·um NMOS, about 30 %/V in weak inversion) gives 1.1%.

Three smaller failures came on the way. A reference and feed of eight rungs of four fingers (W/L of 1/20 instead of 1/80, the same area) put the pull-up 5.8% high at fast, because ibias fell so low there that the reference's cascode, whose gate and drain share ibias, sat in triode with 5 mV across it while the feed's cascode was saturated, and the feed stood 61 mV higher than the reference (scratch operating points, 2026-12-24). The 16-rung ladders at W/L 1/80 keep it within 0.3%. A sink drawn as one 4.06 um finger a rung read 25% high against two 2.03 um fingers (narrow-width effect, sources testbench at three corners), so the sink uses 2 um fingers like the reference. And a single sink ladder of 16 eight-finger rungs (1280 um2) took the pull-up 5% low at fast: the gates on ibias tunnel a share of IBIAS into the channels below them, about 0.18 pA/um2 at ff and 60 C, so the reference carried only 4.65 of the 5 nA. The sink stays at eight rungs, and the copies are 1.5% wider than the diode to centre the pull-up, since the feed still carries 0.8 to 2.4% less than IBIAS (operating points at the three corners).

## Every finger is an extracted device
The first drawing of the new sources used 1 um fingers in the NMOS rungs and 2 um fingers in the PMOS devices, as the old units had. Magic extracts each finger as a device of its own, so the extracted core grew from 121 to 206 transistors, which would have cost every whole-circuit run about 40% more time. The rungs of the reference and feed are now one 2 um finger each, the sink's two, and each PMOS device has two 8 um fingers: 128 transistors in the extracted core (12 of them dummies), `make layout` SIGNOFF PASS with core_unit_current at 0.40% (typical), 0.50% (slow) and 0.58% (fast) (run "layout 2026-12-24b").

## Metal1 links under the ladder bank
The first drawing of the ladder bank put its lowest Metal1 link 0.21 um from the wide Metal1 of the lower tap, and DRC flagged M1.e (0.22 um beside a line wider than 0.3 um over more than 1 um). The bank's floor moved up from 2.5 to 2.55 um.

## The decision breakpoints acted in the first period only
The loop and start-up testbenches put zero-volt pulses in series to force a breakpoint every 50 ns through each decision. Each pulse had a width of 0, and ngspice then sets its breakpoints in the first period only: a deck with one such pulse and a resistor took time points at 20.414 and 20.464 us and none near the same phase of the next periods (scratch deck, 2026-12-24). So every run after the first period had no grid at all, and attempt 4 of "Slow-corner runs stop during a decision" above tested nothing. The pulses now have widths of 5 ns (for the first 100 ns after the CLK ramp) and 25 ns (to 1.2 us), and their breakpoints repeat every period.

With that grid, every slow run of the loop set on the extracted core finished but one (run "slow 2026-12-24": -15, -5, 0, +5 and +15 nA, the start-up run and the agreement bench's +5 nA run), and the slow rows are met there: WE - RE 199.94 to 200.12 mV, estimate -0.40 to +0.26% of span, band 0.79 to 0.84 mV, lock after 2 cycles, agreement with the model 0.40% of span. The slow +10 nA run stops at 10.32 us, 0.32 us after its supply ramp ends and before the clock starts, so that one point stays open. The four typical mismatch runs that had stopped at 20.40 us of a period, just after the CLK ramp (sample 2 at -5, 0 and +10 nA, sample 5 at 0 nA), finished when rerun with the grid (scratch reruns of their decks, 2026-12-24). The grid costs time: at typical a period took about 1.3 to 1.7 core-seconds with it against 0.8 to 1.1 without, on a machine running ten or more ngspice runs at once.

## Decisions regenerating inside one time step
The stops of the whole-circuit runs were traced with a copy of the kit's PSP model that prints the terminal voltages of every evaluation past 3 V (compiled outside the project with `--target_cpu generic`, as the kit's is, since a build for the native CPU followed another trajectory; on a 300 us slow deck it wrote the same waveforms as the kit's model, and full runs stopped at the same times). In every stop the first node to run away was in decision_ff, while the sense amplifier or the SR latch it drives was still regenerating:

| Stop (extracted core) | Failing step | First node past 3 V |
|---|---|---|
| slow, 0 nA, 14.70 ms | 206 ns, 0.40 us after the CLK rise | q of the SR latch, -14 V |
| slow, -5 nA, 8.58 ms | 108 ns, 0.29 us after the rise | o1 of the sense amplifier, -51 V |
| typical, +10 nA, mismatch sample 5, 12.90 ms | 12.3 ns, 0.12 us after the rise | setb, 5,970 V |
| typical, +10 nA, mismatch sample 2, 21.22 ms | 8.9 ns | w2 of the retiming write stack, -124 V |
| typical, +10 nA, sixteen-unit diode, 3.62 ms | 4.2 ns | r1 of the SR reset stack, -757 V |

After each breakpoint ngspice doubles its step, and the smooth common-mode motion before a decision predicts nothing of the regeneration, so the step into it was two to four times the latch's time constant (12 ns against about 4 ns at typical, 206 ns against about 55 ns at slow). An implicit step longer than the time constant of an unstable mode reverses it: the first iterate swung o1 and o2 past each other and past the rails, the iterates crossed the latch's balance point, where the Jacobian is singular, and the kit's model, which has no Newton limiting, overflowed to NaN, from which every retry starts. No node of the sources ever ran away first. The sixteen-unit diode's stops were the same decision_ff runaway, and with it the calibration cycle at +10 nA repeated every four periods in 91% of periods (17% with the single diode), so a marginal decision recurred; with that grid its three runs finished.

Three changes of the circuit were recorded, each judged by full-length runs (slow -5, 0, +5 and +10 nA and typical +10 nA over mismatch samples): the SR latch's NAND stacks reordered with the setb and rstb devices at the rail (7 of 12 finished, against 5 of 12 for the committed circuit, and every slow run still stopped), PMOS devices holding the retiming latch's write-stack nodes while it is closed (the block rows held, but decision_ff power rose 25%, so no loop set was run), and each level shifter's pull-down stack merged into one device (static current up 60 to 70%; no level-shifter node was ever first in a stop). None is in the design. What ends the runs is the step size through a regeneration, which the breakpoint grid of the previous section bounds. A grid that ends too early can still hold a slow latch at its balance point for microseconds with long steps (a coarser grid of 10 and 50 ns let one slow decision sit at balance for 19.7 us before the step into the CLK fall failed), so the grid covers the whole decision.
