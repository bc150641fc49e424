decision_noise: input-referred noise per decision and systematic offset of decision_ff
.lib cornerMOSlv.lib mos_tt
.include ../cells/decision_ff.sp
.include ../cells/level_shifter.sp

* the input stage holds its outputs about 0.33 V below VDDA
.param cm = {vdd-0.33}
.param od = 0.1m
.options sparse method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* one decision, clk rises 0.2 us after the operating point
vclk clksrc 0 pulse(0 {vdd} 0.2u 100n 100n 20u 40u)
rclk clksrc clk 1k

* inputs: 1 GOhm and 30 fF, the input stage's output impedance
vinp inpsrc 0 {cm+od/2}
vinn innsrc 0 {cm-od/2}
rinp inpsrc inp 1g
rinn innsrc inn 1g
cinp inp 0 30f
cinn inn 0 30f

xdut vdda 0 clk inp inn dp dn decision_ff

* loads: a level shifter and a source switch gate on each output, one shifter on clk
xlsp vdda vddh 0 dp dph level_shifter
xlsn vdda vddh 0 dn dnh level_shifter
xlsc vdda vddh 0 clk clkh level_shifter
xswp swp dp swp vdda sg13_lv_pmos w=1u l=1u ng=1
xswn swn dn swn 0 sg13_lv_nmos w=1u l=1u ng=1
cdp dp 0 2f
cdn dn 0 2f
cph dph 0 5f
cnh dnh 0 5f
cch clkh 0 5f

* noise fixture: copies of xin1 and xin2, biased step by step along one decision
* Their sizes must follow the cell. vntail holds their sources; the tail device's noise
* is common mode. Noiseless 100 Ohm resistors hold the drains, so v(nx1,nx2) is 100 Ohm
* times the differential drain current. The gate feed is noiseless as well: the input
* stage's noise is counted in input_noise.
vntail ntail 0 {vdd}
xnin1 nx1 ninp ntail vdda sg13_lv_pmos w=2u l=0.5u ng=1
xnin2 nx2 ninn ntail vdda sg13_lv_pmos w=2u l=0.5u ng=1
vnhold nhold 0 0
rnx1 nx1 nhold 100 noisy=0
rnx2 nx2 nhold 100 noisy=0
vninp ninpsrc 0 {cm} ac 1
vninn ninnsrc 0 {cm}
rninp ninpsrc ninp 1g noisy=0
rninn ninnsrc ninn 1g noisy=0
cninp ninp 0 30f
cninn ninn 0 30f

* charge injection into x1 and out of x2 for the sensitivity runs, zero otherwise
iinj1 xdut.tail xdut.x1 pulse(0 0 0 10p 10p 1n 1)
iinj2 xdut.x2 xdut.tail pulse(0 0 0 10p 10p 1n 1)

.control
save vdda clk inp inn xdut.clkdb xdut.tail xdut.x1 xdut.x2 xdut.o1 xdut.o2 onoise_spectrum inoise_spectrum onoise_total inoise_total

* integration window and decision time at 0.1 mV
* It opens when clkdb turns the tail on and releases x1 and x2, and closes where the
* relative growth rate of o2 - o1 is lowest: before that the pair's current builds the
* difference, after it the latch multiplies it.
tran 1n 2u
let vhalf = 0.5 * v(vdda)[0]
let vo = v(xdut.o2) - v(xdut.o1)
let rate = deriv(vo) / (abs(vo) + 1e-12)
meas tran t_on when v(xdut.clkdb) = vhalf fall = 1
meas tran t_low when vo = 0.2m rise = 1 td = t_on
meas tran t_high when vo = 50m rise = 1 td = t_on
meas tran t_reg min_at rate from = t_low to = t_high
meas tran rate_min min rate from = t_low to = t_high
meas tran t_clk when v(clk) = vhalf rise = 1
meas tran t_decided when vo = vhalf rise = 1
let t_int = t_reg - t_on
let t_int_ns = t_int * 1e9
let t_regen_ns = 1e9 / rate_min
let ff_decide_us = (t_decided - t_clk) * 1e6
print t_int_ns t_regen_ns ff_decide_us

* steps and pair bias along the window
* Steps widen quadratically: at slow the pair runs out of drain voltage a quarter into the
* window, and charge put on x1 and x2 after that hardly reaches the latch. The bias is
* interpolated by hand, since a measure in a loop prints one name with many values.
let steps = 12
let step_start = vector(steps)
let step_width = vector(steps)
let bias_tail = vector(steps)
let bias_drain = vector(steps)
let bias_gate = vector(steps)
let vt = v(xdut.tail)
let vx = 0.5 * (v(xdut.x1) + v(xdut.x2))
let vg = 0.5 * (v(inp) + v(inn))
let k = 0
while k lt steps
  let step_start[k] = t_on + t_int * (k / steps) ^ 2
  let step_width[k] = t_int * (2 * k + 1) / steps ^ 2
  let t_mid = step_start[k] + step_width[k] / 2
  let after = floor(mean(time lt t_mid) * length(time) + 0.5)
  let frac = (t_mid - time[after - 1]) / (time[after] - time[after - 1])
  let bias_tail[k] = vt[after - 1] + frac * (vt[after] - vt[after - 1])
  let bias_drain[k] = vx[after - 1] + frac * (vx[after] - vx[after - 1])
  let bias_gate[k] = vg[after - 1] + frac * (vg[after] - vg[after - 1])
  let k = k + 1
end

* noise of the pair at each step
* White noise adds in power across steps; flicker is slow against a decision and adds in
* amplitude. White is each step's lowest density, flicker what lies above it. gm is read
* at 10 mHz, where the gate feed passes all of the input.
set base = $curplot
let charge_gain = 0
let gain_square = 0
let best_gm = 0
let best_density = 0
let white_step = vector(steps)
let flicker_step = vector(steps)
let k = 0
while k lt steps
  alter vntail dc = bias_tail[k]
  alter vnhold dc = bias_drain[k]
  alter vninp dc = bias_gate[k]
  alter vninn dc = bias_gate[k]
  noise v(nx1,nx2) vninp dec 10 10m 10g
  setplot previous
  set spectrum = $curplot
  setplot $base
  let current_psd = ({$spectrum}.onoise_spectrum / 100) ^ 2
  let gm_k = {$spectrum}.onoise_spectrum[0] / {$spectrum}.inoise_spectrum[0] / 100
  let floor_k = vecmin(current_psd)
  if k = 0
    let flicker_sum = 0 * current_psd
  end
  let flicker_sum = flicker_sum + sqrt(current_psd - floor_k) * step_width[k]
  let white_step[k] = floor_k / 2 * step_width[k]
  let flicker_step[k] = sqrt(current_psd[0] - floor_k) * step_width[k]
  let charge_gain = charge_gain + gm_k * step_width[k]
  let gain_square = gain_square + gm_k ^ 2 * step_width[k]
  if gm_k gt best_gm
    let best_gm = gm_k
    let best_density = sqrt(floor_k) / gm_k
  end
  let k = k + 1
end

* flicker band and the figure with every step weighted alike
* Flicker is integrated from 10 mHz up to 1/(2 t_eff), with t_eff the gm-weighted width of
* the window; above a few hundred MHz the fixture's spectrum rises again through the
* device capacitances, which the latch does not integrate.
let t_eff = charge_gain ^ 2 / gain_square
let band = 1 / (2 * t_eff)
let t_eff_ns = t_eff * 1e9
let band_mhz = band / 1e6
let gm_mean_us = charge_gain / t_int * 1e6
let gm_peak_us = best_gm * 1e6
let ff_density_nv = best_density * 1e9
setplot $spectrum
let inband = frequency le {$base}.band
let flicker_density = {$base}.flicker_sum / {$base}.charge_gain
let flicker_cumulative = integ(inband * flicker_density ^ 2)
let flicker_var = flicker_cumulative[length(flicker_cumulative) - 1]
setplot $base
let uniform_white_var = 0
let k = 0
while k lt steps
  let uniform_white_var = uniform_white_var + white_step[k] / charge_gain ^ 2
  let k = k + 1
end
let ff_uniform_uv = sqrt(uniform_white_var + {$spectrum}.flicker_var) * 1e6
print t_eff_ns band_mhz gm_mean_us gm_peak_us ff_density_nv ff_uniform_uv

* sensitivity of the decision to charge in each step
* Each run starts from zero input and reads o2 - o1 one regeneration time constant after
* the window closes: one run with an input difference scaled to reach about 50 mV there,
* one without, then one with a differential charge of the same weight in each step.
* From here on every run uses reltol 1e-5 and trtol 1: with the bench's tolerances the
* run at zero came out 30 uV either way at fast, with the time steps taken.
let t_eval = t_reg + 1 / rate_min
meas tran vo_eval find vo at = t_eval
let delta = 0.1m * 50m / vo_eval
let q_test = charge_gain * delta / 2
let cm_level = (@vinp[dc] + @vinn[dc]) / 2
let t_sample = t_eval / 100
option reltol=1e-5 vntol=1e-8 trtol=1
let sense = vector(steps + 2)
let k = 0
while k lt steps + 2
  if k = 0
    alter vinp dc = cm_level + delta / 2
    alter vinn dc = cm_level - delta / 2
  else
    alter vinp dc = cm_level
    alter vinn dc = cm_level
  end
  if k gt 1
    let t_start = step_start[k - 2]
    let width = step_width[k - 2]
    let amp = q_test / width
    alter @iinj1[pulse] = [ 0 $&amp $&t_start 10p 10p $&width 1 ]
    alter @iinj2[pulse] = [ 0 $&amp $&t_start 10p 10p $&width 1 ]
  end
  tran $&t_sample $&t_eval
  set run = $curplot
  setplot $base
  let last = length({$run}.time) - 1
  let sense[k] = {$run}.v(xdut.o2)[last] - {$run}.v(xdut.o1)[last]
  if k = 0
    set delta_run = $run
  else
    if k = 1
      set zero_run = $run
    else
      destroy $run
    end
  end
  let k = k + 1
end
alter @iinj1[pulse] = [ 0 0 0 10p 10p 1n 1 ]
alter @iinj2[pulse] = [ 0 0 0 10p 10p 1n 1 ]
let delta_uv = delta * 1e6
let vo_delta = sense[0]
let vo_zero = sense[1]
print delta_uv vo_delta vo_zero

* per-decision figures, estimates from .noise
* weight_k: input volts per coulomb of differential charge in step k
let white_var = 0
let flicker_weighted = 0
let flicker_plain = 0
let k = 0
while k lt steps
  let weight_k = (sense[k + 2] - vo_zero) / (vo_delta - vo_zero) / charge_gain
  let white_var = white_var + weight_k ^ 2 * white_step[k]
  let flicker_weighted = flicker_weighted + weight_k * flicker_step[k]
  let flicker_plain = flicker_plain + flicker_step[k] / charge_gain
  let k = k + 1
end
let flicker_var = {$spectrum}.flicker_var * (flicker_weighted / flicker_plain) ^ 2
let ff_white_uv = sqrt(white_var) * 1e6
let ff_flicker_uv = sqrt(flicker_var) * 1e6
let ff_noise_uv = sqrt(white_var + flicker_var) * 1e6
print ff_white_uv ff_flicker_uv ff_noise_uv

* systematic offset
* The balance point is interpolated between the runs at delta and at zero, at the gates:
* gate leakage drops a fraction of a mV across the 1 GOhm feed. Two whole decisions from
* the operating point, 100 uV either side of it and read ten regeneration time constants
* after the window, must go down and up. Closer to it, decisions at fast flip with the
* time steps the simulator happens to take, so a bisection finds nothing finer.
let gate_delta = {$delta_run}.v(inp)[0] - {$delta_run}.v(inn)[0]
let gate_zero = {$zero_run}.v(inp)[0] - {$zero_run}.v(inn)[0]
let balance = gate_zero - (gate_delta - gate_zero) * vo_zero / (vo_delta - vo_zero)
let source_balance = -delta * vo_zero / (vo_delta - vo_zero)
let t_judge = t_reg + 10 / rate_min
let t_sample = t_judge / 100
let check = vector(2)
let n = 0
while n lt 2
  let trial_od = source_balance + (2 * n - 1) * 100u
  alter vinp dc = cm_level + trial_od / 2
  alter vinn dc = cm_level - trial_od / 2
  tran $&t_sample $&t_judge
  set trial = $curplot
  setplot $base
  let last = length({$trial}.time) - 1
  let check[n] = {$trial}.v(xdut.o2)[last] gt {$trial}.v(xdut.o1)[last]
  destroy $trial
  let n = n + 1
end
let t_judge_us = t_judge * 1e6
let check_ok = (check[0] = 0) * (check[1] = 1)
print t_judge_us check_ok
if check_ok
  let ff_offset_mv = balance * 1000
  print ff_offset_mv
else
  echo "no ff_offset_mv: decisions 100 uV from the interpolated balance point went the wrong way"
end
.endc
.end
