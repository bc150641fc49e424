Jewelo loop: whole potentiostat with its logic on the Randles cell
.param vdd=0.5 vddh=1.2 iload=5n
.param period=40u phase=0.3137u
* supplies ramp over 10 us, reset released after four periods
.param t_ramp=10u t_ramp_h=10u t_release={4*period+period/4+phase}

.include include/jewelo_top.sp

* The whole circuit's figures rest on the pC charges of the cell and cal_cap, so the
* ngspice default charge tolerance serves; the block testbenches keep 1 fC. At typical
* +5 nA it gave the same counts and IEST as 1 fC, and 23% less time per period.
* The same holds for the relative tolerance: 1e-3 instead of the blocks' 1e-4 takes
* 40% of the time points out of each period, most of them at the clock edges.
.options chgtol=1e-14 reltol=1e-3

* echo of the set-up for the post script
vil iload_v 0 {iload}

.control
save v(re) v(vdda) v(vddh) i(vdda) i(vddh) v(win_a) v(valid_a) v(iload_v)

* The run ends at the first VALID; 30 ms is only a bound for a run that never gets there.
stop when v(valid_a) > 0.6
tran 1u 30m
rusage time
let t_end = time[length(time)-1]
let sim_periods = t_end/40u
print sim_periods
meas tran iload_set find v(iload_v) at=1u
let iload_na = iload_set*1e9
print iload_na
let win_cycles = 256
print win_cycles

* the first window, from the logic's own window output
meas tran t_ws when v(win_a)=0.6 rise=1
meas tran t_we when v(win_a)=0.6 fall=1
let window_periods = (t_we-t_ws)/40u
print window_periods
meas tran re_mean avg v(re) from=t_ws to=t_we
let we_re_mv = (0.4-re_mean)*1000
print we_re_mv

* RE for the post script, which samples its band just before each CLK fall
let period_s = 40u
let fall_phase_s = 0.3137u
print period_s fall_phase_s
wrdata re_wave.txt v(re)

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
