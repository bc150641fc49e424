* Jewelo on the Randles cell with its logic; the including deck sets vdd, vddh, the ramps and t_release

* levels above the leaf blocks, and the kit inverters
.include ../../cells/core.sp
.include ../../cells/potentiostat.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies from 0 in forty straight steps, reset held until t_release
* Every vertex is a breakpoint. With a single ramp the step grew to 0.7 us while the
* latches came alive, and at slow a Newton step across one of them ended the run.
vdda vdda 0 pwl(0 0
+ {1*t_ramp/40} {1*vdd/40} {2*t_ramp/40} {2*vdd/40} {3*t_ramp/40} {3*vdd/40} {4*t_ramp/40} {4*vdd/40}
+ {5*t_ramp/40} {5*vdd/40} {6*t_ramp/40} {6*vdd/40} {7*t_ramp/40} {7*vdd/40} {8*t_ramp/40} {8*vdd/40}
+ {9*t_ramp/40} {9*vdd/40} {10*t_ramp/40} {10*vdd/40} {11*t_ramp/40} {11*vdd/40} {12*t_ramp/40} {12*vdd/40}
+ {13*t_ramp/40} {13*vdd/40} {14*t_ramp/40} {14*vdd/40} {15*t_ramp/40} {15*vdd/40} {16*t_ramp/40} {16*vdd/40}
+ {17*t_ramp/40} {17*vdd/40} {18*t_ramp/40} {18*vdd/40} {19*t_ramp/40} {19*vdd/40} {20*t_ramp/40} {20*vdd/40}
+ {21*t_ramp/40} {21*vdd/40} {22*t_ramp/40} {22*vdd/40} {23*t_ramp/40} {23*vdd/40} {24*t_ramp/40} {24*vdd/40}
+ {25*t_ramp/40} {25*vdd/40} {26*t_ramp/40} {26*vdd/40} {27*t_ramp/40} {27*vdd/40} {28*t_ramp/40} {28*vdd/40}
+ {29*t_ramp/40} {29*vdd/40} {30*t_ramp/40} {30*vdd/40} {31*t_ramp/40} {31*vdd/40} {32*t_ramp/40} {32*vdd/40}
+ {33*t_ramp/40} {33*vdd/40} {34*t_ramp/40} {34*vdd/40} {35*t_ramp/40} {35*vdd/40} {36*t_ramp/40} {36*vdd/40}
+ {37*t_ramp/40} {37*vdd/40} {38*t_ramp/40} {38*vdd/40} {39*t_ramp/40} {39*vdd/40} {40*t_ramp/40} {40*vdd/40})
vddh vddh 0 pwl(0 0
+ {1*t_ramp_h/40} {1*vddh/40} {2*t_ramp_h/40} {2*vddh/40} {3*t_ramp_h/40} {3*vddh/40} {4*t_ramp_h/40} {4*vddh/40}
+ {5*t_ramp_h/40} {5*vddh/40} {6*t_ramp_h/40} {6*vddh/40} {7*t_ramp_h/40} {7*vddh/40} {8*t_ramp_h/40} {8*vddh/40}
+ {9*t_ramp_h/40} {9*vddh/40} {10*t_ramp_h/40} {10*vddh/40} {11*t_ramp_h/40} {11*vddh/40} {12*t_ramp_h/40} {12*vddh/40}
+ {13*t_ramp_h/40} {13*vddh/40} {14*t_ramp_h/40} {14*vddh/40} {15*t_ramp_h/40} {15*vddh/40} {16*t_ramp_h/40} {16*vddh/40}
+ {17*t_ramp_h/40} {17*vddh/40} {18*t_ramp_h/40} {18*vddh/40} {19*t_ramp_h/40} {19*vddh/40} {20*t_ramp_h/40} {20*vddh/40}
+ {21*t_ramp_h/40} {21*vddh/40} {22*t_ramp_h/40} {22*vddh/40} {23*t_ramp_h/40} {23*vddh/40} {24*t_ramp_h/40} {24*vddh/40}
+ {25*t_ramp_h/40} {25*vddh/40} {26*t_ramp_h/40} {26*vddh/40} {27*t_ramp_h/40} {27*vddh/40} {28*t_ramp_h/40} {28*vddh/40}
+ {29*t_ramp_h/40} {29*vddh/40} {30*t_ramp_h/40} {30*vddh/40} {31*t_ramp_h/40} {31*vddh/40} {32*t_ramp_h/40} {32*vddh/40}
+ {33*t_ramp_h/40} {33*vddh/40} {34*t_ramp_h/40} {34*vddh/40} {35*t_ramp_h/40} {35*vddh/40} {36*t_ramp_h/40} {36*vddh/40}
+ {37*t_ramp_h/40} {37*vddh/40} {38*t_ramp_h/40} {38*vddh/40} {39*t_ramp_h/40} {39*vddh/40} {40*t_ramp_h/40} {40*vddh/40})
vrst rst_a 0 pwl(0 0 {t_release} 0 {t_release+100n} {vddh})

* set point, bias reference and clock, each through a source impedance
vref vref_s 0 0.2
rref vref_s vref 10k
cref vref 0 10p
ibias 0 ibias 5n
rbias ibias 0 200G
cbias ibias 0 2p

* clock, 100 ns ramps offset by {phase} from whole microseconds
* Each ramp is ten 10 ns steps of ten pulse sources in series. Every corner of a pulse
* is a time-step breakpoint, so no step can span an edge: a step across a whole edge
* sent the kit's MOS model, which has no Newton voltage limiting, to megavolts.
* A PWL with r= is no substitute: after a rejected step at its repeat point it was
* evaluated at 0.4 V instead of 0, and the whole clocked circuit switched in one step.
.param t_rise={period/2+phase}
vclk0 clk_0 0 pulse(0 {vdd/10} {t_rise} 10n 10n {period/2-10n} {period})
vclk1 clk_1 clk_0 pulse(0 {vdd/10} {t_rise+10n} 10n 10n {period/2-10n} {period})
vclk2 clk_2 clk_1 pulse(0 {vdd/10} {t_rise+20n} 10n 10n {period/2-10n} {period})
vclk3 clk_3 clk_2 pulse(0 {vdd/10} {t_rise+30n} 10n 10n {period/2-10n} {period})
vclk4 clk_4 clk_3 pulse(0 {vdd/10} {t_rise+40n} 10n 10n {period/2-10n} {period})
vclk5 clk_5 clk_4 pulse(0 {vdd/10} {t_rise+50n} 10n 10n {period/2-10n} {period})
vclk6 clk_6 clk_5 pulse(0 {vdd/10} {t_rise+60n} 10n 10n {period/2-10n} {period})
vclk7 clk_7 clk_6 pulse(0 {vdd/10} {t_rise+70n} 10n 10n {period/2-10n} {period})
vclk8 clk_8 clk_7 pulse(0 {vdd/10} {t_rise+80n} 10n 10n {period/2-10n} {period})
vclk9 clk_s clk_8 pulse(0 {vdd/10} {t_rise+90n} 10n 10n {period/2-10n} {period})
rclk clk_s clk 10k

* breakpoints through the decision
* Zero-volt pulses in series put a breakpoint every 5 ns for 100 ns after the end of each
* CLK ramp, then every 25 ns to 1.2 us after it, while the sense amplifier, the retiming
* latch and the level shifters switch. A step across one of those transitions can send
* the kit's MOS model, which has no Newton limiting, to NaN and end the run. Each pulse
* needs a nonzero width: with a width of 0 ngspice set its breakpoints in the first
* period only.
vdecide0 decide_1 0 pulse(0 0 {t_rise+100n} 5n 5n 5n {period})
vdecide1 decide_2 decide_1 pulse(0 0 {t_rise+120n} 5n 5n 5n {period})
vdecide2 decide_3 decide_2 pulse(0 0 {t_rise+140n} 5n 5n 5n {period})
vdecide3 decide_4 decide_3 pulse(0 0 {t_rise+160n} 5n 5n 5n {period})
vdecide4 decide_5 decide_4 pulse(0 0 {t_rise+180n} 5n 5n 5n {period})
vdecide5 decide_6 decide_5 pulse(0 0 {t_rise+200n} 25n 25n 25n {period})
vdecide6 decide_7 decide_6 pulse(0 0 {t_rise+300n} 25n 25n 25n {period})
vdecide7 decide_8 decide_7 pulse(0 0 {t_rise+400n} 25n 25n 25n {period})
vdecide8 decide_9 decide_8 pulse(0 0 {t_rise+500n} 25n 25n 25n {period})
vdecide9 decide_10 decide_9 pulse(0 0 {t_rise+600n} 25n 25n 25n {period})
vdecide10 decide_11 decide_10 pulse(0 0 {t_rise+700n} 25n 25n 25n {period})
vdecide11 decide_12 decide_11 pulse(0 0 {t_rise+800n} 25n 25n 25n {period})
vdecide12 decide_13 decide_12 pulse(0 0 {t_rise+900n} 25n 25n 25n {period})
vdecide13 decide_14 decide_13 pulse(0 0 {t_rise+1000n} 25n 25n 25n {period})
vdecide14 decide_15 decide_14 pulse(0 0 {t_rise+1100n} 25n 25n 25n {period})
rdecide decide_15 0 1k

* Randles cell: WE held at 0.4 V, double layer at equilibrium (RE 0.2 V). The faradaic
* source turns on when the loop connects the cell, since the reaction needs the potential.
vwe we 0 0.4
rsol ce sol 2k
rref_el sol re 10k
cdl sol we 4n
bfar we sol i={iload}*min(max((0.7*v(vddh)-v(xpot.cal))/(0.4*v(vddh)),0),1)
.ic v(sol)=0.2 v(re)=0.2

xpot vdda vddh 0 vref ibias clk re ce cal_l clk_h dn_h dp_h potentiostat

* the logic's input buffers, kit cells on VDDH
* Without a real load the shifter outputs were the lightest nodes of the circuit, and
* every Newton runaway that ended a run started there.
xbuf_clk clk_l clk_h vddh 0 sg13g2_buf_1
xbuf_dn dn_l dn_h vddh 0 sg13g2_buf_1
xbuf_dp dp_l dp_h vddh 0 sg13g2_buf_1
* the flip-flops and the clock tree behind them
cbuf_clk clk_l 0 10f
cbuf_dn dn_l 0 10f
cbuf_dp dp_l 0 10f

* logic through d_cosim, at VDDH levels
ain_logic [clk_l rst_a dn_l dp_l] [clk_h_d rst_n_d dn_h_d dp_h_d] logic_in
alogic [clk_h_d rst_n_d dn_h_d dp_h_d] [cal_d valid_d cal_busy_d fault_d window_d] jewelo_logic
aout_logic [cal_d valid_d cal_busy_d fault_d window_d] [cal_l valid_a busy_a fault_a win_a] logic_out
* The logic's outputs take effect 1 us after the clk_h edge that caused them. A delay
* longer than the largest time step (1 us) lets d_cosim hand every output over without
* cutting back a step that ngspice has already taken, which ended in "timestep too
* small" or a time reversal in the Icarus shim.
.model jewelo_logic d_cosim simulation="ivlng" delay=1u
+ sim_args=["$ROOT/build/cosim/jewelo_cosim.vvp" "+cal_sel=1" "+win_cycles=256"]
* One threshold: a band between in_low and in_high passes an edge through x, which
* Verilog sees as two rising edges.
.model logic_in adc_bridge(in_low={vddh/2} in_high={vddh/2})
.model logic_out dac_bridge(out_low=0 out_high={vddh} out_undef={vddh/2} t_rise=20n t_fall=20n)
cvalid valid_a 0 10f
cbusy busy_a 0 10f
cfault fault_a 0 10f
cwin win_a 0 10f
