Jewelo start-up: supplies ramp from 0, reset release, calibration on cal_cap
.param vdd=0.5 vddh=1.2 iload=0
.param period=40u
* ramp time and reset release; a late run sets release ahead of the ramp's end
.param t_ramp={4*period} t_release={4*period+period/4}

* supplies from 0
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddh vddh 0 pwl(0 0 {4*period} {vddh})
vrst rst_a 0 pwl(0 0 {t_release} 0 {t_release+100n} {vddh})
vrel t_rel_v 0 {t_release}

.include include/jewelo_top.sp

.control
save v(xpot.dn) v(xpot.xcore.ccal) v(xpot.cal) v(vdda) v(t_rel_v) v(win_a)
tran 1u 12.5m
meas tran t_rel find v(t_rel_v) at=1u
meas tran half_vdda find v(vdda) at=12m
let half = half_vdda/2
meas tran t_up when v(xpot.dn)=half rise=1 td=t_rel
meas tran t_down when v(xpot.dn)=half fall=1 td=t_rel
let t_toggle = t_up
if t_down < t_up
  let t_toggle = t_down
end
let lock_cycles = ceil((t_toggle-t_rel)/40u)
print lock_cycles
.endc
.end
