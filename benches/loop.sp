Jewelo loop: whole potentiostat with its logic on the Randles cell
.param vdd=0.5 vddh=1.2 iload=5n
.param period=40u phase=0.3137u

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* reset, released after four periods
vrst rst_a 0 pwl(0 0 {4*period+period/4+phase} 0 {4*period+period/4+phase+100n} {vddh})

.include include/jewelo_top.sp

* echo of the set-up for the post script
vil iload_v 0 {iload}

.control
save v(re) v(ce) v(vdda) v(vddh) i(vdda) i(vddh) v(win_a) v(valid_a) v(xpot.cal) v(clk_h) v(dn_h) v(dp_h) v(iload_v)
tran 1u 24.5m
rusage time
let sim_periods = 24.5m/40u
print sim_periods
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
