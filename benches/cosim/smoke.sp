jewelo logic through d_cosim, smoke run
* ideal clock and a pseudo-random decision stream at VDDH levels

.param vddh=1.2
.param period=40u

* clock and reset
vclk clk 0 pulse(0 {vddh} {period/2} 100n 100n {period/2-100n} {period})
vrst rst_n 0 pwl(0 0 {4.25*period} 0 {4.25*period+100n} {vddh})

* 7-bit LFSR, shifted on the clock fall like the retiming latch
aclk [clk] [clk_d] to_digital
ashift1 feedback clkb_d null null q1 null lfsr_ff
ashift2 q1 clkb_d null null q2 null lfsr_ff
ashift3 q2 clkb_d null null q3 null lfsr_ff
ashift4 q3 clkb_d null null q4 null lfsr_ff
ashift5 q4 clkb_d null null q5 null lfsr_ff
ashift6 q5 clkb_d null null q6 null lfsr_ff
ashift7 q6 clkb_d null null q7 null lfsr_ff
atap [q6 q7] feedback lfsr_xnor
ainvclk clk_d clkb_d lfsr_inv
ainvq q7 q7b lfsr_inv
.model lfsr_ff d_dff(ic=0)
.model lfsr_xnor d_xnor
.model lfsr_inv d_inverter

* decisions as analog nodes, as the level shifters give them
adecide [q7 q7b] [dn_h dp_h] to_analog

* logic
ain [clk rst_n dn_h dp_h] [clk_h_d rst_n_d dn_h_d dp_h_d] to_digital
alogic [clk_h_d rst_n_d dn_h_d dp_h_d] [cal_d valid_d cal_busy_d fault_d window_d] jewelo_logic
aout [cal_d valid_d cal_busy_d fault_d window_d] [cal valid cal_busy fault window] to_analog
.model jewelo_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/jewelo_cosim.vvp" "+cal_sel=1" "+win_cycles=256"]

* one threshold, so an edge never passes through an unknown state
.model to_digital adc_bridge(in_low={vddh/2} in_high={vddh/2})
.model to_analog dac_bridge(out_low=0 out_high={vddh} out_undef={vddh/2} t_rise=20n t_fall=20n)

ccal cal 0 10f
cvalid valid 0 10f
cbusy cal_busy 0 10f
cfault fault 0 10f
cwindow window 0 10f

.control
save cal valid window fault
tran 1u 24.5m
meas tran t_cal_done when v(cal)=0.5 fall=1
meas tran t_window when v(window)=0.5 rise=1
meas tran t_valid when v(valid)=0.5 rise=1
print t_cal_done t_window t_valid
.endc
.end
