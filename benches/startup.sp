Jewelo start-up: supplies ramp from 0, reset release, calibration on cal_cap
.param vdd=0.5 vddh=1.2 iload=0
.param period=40u phase=0.3137u
* VDDA ramp time, reset release and run length; a late run releases reset during a long ramp
.param t_ramp={4*period} t_release={4*period+period/4+phase} tstop=12.5m

* supplies from 0
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddh vddh 0 pwl(0 0 {4*period} {vddh})
vrst rst_a 0 pwl(0 0 {t_release} 0 {t_release+100n} {vddh})

.include include/jewelo_top.sp

.save v(xpot.dn) v(vdda)
.tran 1u {tstop}

* first decision change after reset release, in whole periods
.meas tran t_up when v(xpot.dn)={vdd/2} rise=1 td={t_release}
.meas tran t_down when v(xpot.dn)={vdd/2} fall=1 td={t_release}
.meas tran lock_cycles param='ceil((min(t_up,t_down)-t_release)/period)'
.end
