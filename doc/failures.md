# Design failures

Each entry is a failure met while building Jewelo, with its cause and the fix that went in.

## Input stage outputs pinned to ground at the slow corner
The first cut used a 4/2 um inverter PMOS and a single 0.5/10 um NMOS. At ss, 0.45 V and 0 C the outputs sat at 13 mV and the gain was 1. The PMOS, with its gate at VREF, was far weaker than the NMOS, so the rail went to VDDA and the PMOS still could not carry the current. The fix is a wide 6/1 um PMOS and three 0.25/10 um NMOS in series, which lowers the current to about 3.5 nA a side at typical and lets the PMOS run at a VSG near 0.15 V.

## Input stage gain collapsed at the fast corner
With a 1/2 um split header the output common mode followed VDDA, so at ff, 0.6 V and 60 C the outputs sat 40 mV below the rail and the gain fell to 3.5. The header sets the output common mode at VDDA minus its own VSG, and a strong header has a small VSG. Making both halves long and narrow (0.4/8 um) raises their VSG to about half of VDDA. The worst gain over the corners and the supply crossings is now 28 dB (ff, 0.6 V, 60 C).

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

## d_cosim reported a time reversal at a clock edge
In the first whole-circuit run ngspice rejected a time step 0.6 ns after VVP had already run to the clk_h edge, and the Icarus shim printed `Error: time reversal`, which voids a sign-off run. The shim reports any backstep longer than one tick of the simulation precision, which was 1 ps. The cosim wrapper now sets a 1 us unit and precision, and the RTL carries no timescale of its own, so a backstep inside one microsecond is ignored. The logic acts only on clk_h edges, so nothing is lost.

## Loop bench cost 0.6 core-seconds a period
With `tran 0.2u` ngspice kept its step below 0.2 us, so each 40 us period took at least 200 time points before any edge was resolved. The benches now use a 1 us print step. About 240 time points a period still go to the two clock edges (the sense amplifier, three level shifters and the bridges), which leaves the cost near 0.6 core-seconds a period with `method=gear reltol=1e-4`.
