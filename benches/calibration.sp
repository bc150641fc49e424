Jewelo calibration: supplies ramp from 0, reset release, calibration on cal_cap and lock on the cell
.param vdd=0.5 vddh=1.2 iload=0
.param period=40u phase=0.3137u
.param t_ramp={4*period} t_ramp_h={4*period} t_release={4*period+period/4+phase}
* 256-cycle calibration, division and about 40 periods on the cell
.param tstop=14m
.csparam tstop={tstop} t_release={t_release} period={period} vhalf={vdd/2} vhalf_h={vddh/2}

.include include/jewelo_top.sp

.options chgtol=1e-14 reltol=1e-3

.control
save v(re) v(xpot.xcore.ccal) v(xpot.dn) v(xpot.dp) v(cal_l) v(vdda)
tran 1u $&tstop

* first decision change after reset release, in whole periods, and the swap to the cell
meas tran t_up when v(xpot.dn)=$&vhalf rise=1 td=$&t_release
meas tran t_down when v(xpot.dn)=$&vhalf fall=1 td=$&t_release
let t_first = t_up
if t_down lt t_up
  let t_first = t_down
end
let lock_cycles = ceil((t_first - t_release) / period)
meas tran t_cell when v(cal_l)=$&vhalf_h fall=1
let t_cell_ms = t_cell * 1000
print lock_cycles t_cell_ms
wrdata calibration_wave.txt v(re) v(xpot.xcore.ccal) v(xpot.dn) v(xpot.dp) v(cal_l)
.endc
.end
