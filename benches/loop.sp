Jewelo loop: whole potentiostat with its logic on the Randles cell
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/input_stage.sp
.include ../cells/sources.sp
.include ../cells/cal_switches.sp
.include ../cells/cal_cap.sp
.include ../cells/decision_ff.sp
.include ../cells/level_shifter.sp
.param vdd=0.5 vddh=1.2 iload=5n
.param period=40u

* levels above the leaf blocks, and the kit inverters
.include ../cells/core.sp
.include ../cells/potentiostat.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* set point, bias reference and clock, each through a source impedance
vref vref_s 0 0.2
rref vref_s vref 10k
cref vref 0 10p
ibias 0 ibias 5n
rbias ibias 0 200G
cbias ibias 0 2p
vclk clk_s 0 pulse(0 {vdd} {period/2} 100n 100n {period/2-100n} {period})
rclk clk_s clk 10k

* reset, released after four periods
vrst rst_a 0 pwl(0 0 {4*period+period/4} 0 {4*period+period/4+100n} {vddh})

* Randles cell: WE held at 0.4 V, double layer at equilibrium (RE 0.2 V). The faradaic
* source turns on when the loop connects the cell, since the reaction needs the potential.
vwe we 0 0.4
rsol ce sol 2k
rref_el sol re 10k
cdl sol we 4n
bfar we sol i={iload}*min(max((0.3*v(vddh)-v(xpot.cal))/(0.2*v(vddh)),0),1)
.ic v(sol)=0.2 v(re)=0.2

xpot vdda vddh 0 vref ibias clk re ce cal_l clk_h dn_h dp_h potentiostat

* logic through d_cosim
COSIM

* echo of the set-up for the post script
vil iload_v 0 {iload}

.control
save v(re) v(sol) v(ce) i(vdda) i(vddh) v(win_a) v(valid_a) v(xpot.cal) v(clk_h) v(dn_h) v(dp_h) v(iload_v)
tran 0.2u 23.5m
meas tran iload_set find v(iload_v) at=1u
let iload_na = iload_set*1e9
print iload_na
let win_cycles = 256
print win_cycles

* window edges
meas tran t_ws when v(win_a)=0.6 rise=1
let t_we = t_ws + 256*40u
meas tran t_valid when v(valid_a)=0.6 rise=1
meas tran re_mean avg v(re) from=t_ws to=t_we
meas tran re_max max v(re) from=t_ws to=t_we
meas tran re_min min v(re) from=t_ws to=t_we
meas tran re_start_v find v(re) at=t_ws
meas tran re_end_v find v(re) at=t_we
let we_re_mv = (0.4-re_mean)*1000
let ripple_mv = (re_max-re_min)*1000
let re_start_mv = re_start_v*1000
let re_end_mv = re_end_v*1000
print we_re_mv ripple_mv re_start_mv re_end_mv

* power over the window
meas tran ia avg i(vdda) from=t_ws to=t_we
meas tran ih avg i(vddh) from=t_ws to=t_we
meas tran va avg v(vdda) from=t_ws to=t_we
meas tran vh avg v(vddh) from=t_ws to=t_we
let power_nw = -ia*va*1e9
let power_vddh_nw = -ih*vh*1e9
print power_nw power_vddh_nw
.endc
.end
