Jewelo start-up: supplies ramp from 0, reset release, calibration on cal_cap
.param vdd=0.5 vddh=1.2 iload=0
.param period=40u phase=0.3137u
* VDDA ramp time, reset release and run length; a late run releases reset during a long ramp.
* The run ends 40 periods after release, once the lock rule holds on cal_cap.
.param t_ramp={4*period} t_ramp_h={4*period} t_release={4*period+period/4+phase} tstop={t_release+40*period}

.include include/jewelo_top.sp

* The whole circuit's figures rest on the pC charges of the cell and cal_cap, so the
* ngspice default charge tolerance serves; the block testbenches keep 1 fC. At typical
* +5 nA it gave the same counts and IEST as 1 fC, and 23% less time per period.
* The same holds for the relative tolerance: 1e-3 instead of the blocks' 1e-4 takes
* 40% of the time points out of each period, most of them at the clock edges.
.options chgtol=1e-14 reltol=1e-3

.save v(xpot.dn) v(vdda)
.tran 1u {tstop}

* first decision change after reset release, in whole periods
.meas tran t_up when v(xpot.dn)={vdd/2} rise=1 td={t_release}
.meas tran t_down when v(xpot.dn)={vdd/2} fall=1 td={t_release}
.meas tran lock_cycles param='ceil((min(t_up,t_down)-t_release)/period)'
.end
