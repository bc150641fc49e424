level_shifter: delay, duty, static current and flip at the corner supplies
.lib cornerMOSlv.lib mos_tt
.include ../cells/level_shifter.sp

* VDDH of the bench, the corner's unless set (the 0.45 V to 1.32 V crossing sets 1.32)
.param vddh_bench = {vddh}
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh_bench}
vddload vddload 0 {vddh_bench}

* 25 kHz clock, 50 % duty, 100 ns edges, through the driving inverter's resistance
vin insrc 0 pulse(0 {vdd} 10u 100n 100n 19.9u 40u)
rin insrc in 10k

xdut vdda vddh 0 in out level_shifter

* load: one sg13g2_buf_1 input (its first inverter) and the 20 fF run to the logic, on its own supply
xloadn loadout out 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
xloadp loadout out vddload vddload sg13_lv_pmos w=0.84u l=0.13u ng=1
cout out 0 20f

.control
save in out vdda vddh vdda#branch vddh#branch
tran 10n 130u
let va = v(vdda)[0]
let vh = v(vddh)[0]
let ina = 0.5 * va
let outh = 0.5 * vh

* junction areas come from the kit subcircuit (as=0 in the cell)
let as_pd = @n.xdut.xpd1.nsg13_lv_nmos[as]
let ad_pd = @n.xdut.xpd1.nsg13_lv_nmos[ad]
echo "xpd1 junction areas as $&as_pd ad $&ad_pd m2"

* delays, second period
meas tran tin_r when v(in) = ina rise = 2
meas tran tout_r when v(out) = outh rise = 2
meas tran tin_f when v(in) = ina fall = 2
meas tran tout_f when v(out) = outh fall = 2
meas tran tin_r3 when v(in) = ina rise = 3
meas tran tout_r3 when v(out) = outh rise = 3
let t_rise_us = (tout_r - tin_r) * 1e6
let t_fall_us = (tout_f - tin_f) * 1e6
let duty_in = (tin_f - tin_r) / (tin_r3 - tin_r)
let duty_out = (tout_f - tout_r) / (tout_r3 - tout_r)
let duty_err_pct = abs(duty_out - duty_in) * 100

* levels and quiet current, in both states
meas tran vout_hi find v(out) at = 108u
meas tran vout_lo find v(out) at = 88u
meas tran ih_hi avg i(vddh) from = 100u to = 109u
meas tran ih_lo avg i(vddh) from = 80u to = 89u
meas tran ia_hi avg i(vdda) from = 100u to = 109u
meas tran ia_lo avg i(vdda) from = 80u to = 89u
meas tran ih_period avg i(vddh) from = 50u to = 90u
let power_vddh_nw = abs(ih_period) * vh * 1e9
let flips = 0
if vout_hi > 0.9 * vh
  if vout_lo < 0.1 * vh
    let flips = 1
  end
end
let i_vddh_hi = abs(ih_hi) * 1e9
let i_vddh_lo = abs(ih_lo) * 1e9
let i_vdda_hi = abs(ia_hi) * 1e9
let i_vdda_lo = abs(ia_lo) * 1e9
let i_static_na = i_vddh_hi + i_vdda_hi
if i_vddh_lo + i_vdda_lo > i_static_na
  let i_static_na = i_vddh_lo + i_vdda_lo
end
echo "vddh_bench = $&vh"
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
echo "duty_err_pct = $&duty_err_pct"
echo "flips = $&flips"
echo "i_static_na = $&i_static_na"
echo "power_vddh_nw = $&power_vddh_nw"
echo "i_vddh_high_na = $&i_vddh_hi"
echo "i_vddh_low_na = $&i_vddh_lo"
echo "i_vdda_high_na = $&i_vdda_hi"
echo "i_vdda_low_na = $&i_vdda_lo"
.endc
.end
