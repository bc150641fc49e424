input_noise: output and input-referred noise of the input stage at its balance point
.lib cornerMOSlv.lib mos_tt
.include ../cells/input_stage.sp
.param vdd=0.5
.options sparse method=gear reltol=1e-4

vdda vdda 0 {vdd}

* VREF and RE through 10 kOhm and 1 pF
* The circuit sees the electrode's 10 kOhm on RE and a 10 kOhm source on VREF, so this
* bench uses 10 kOhm where input_stage uses 100 kOhm. Their share is printed.
vref vref_s 0 0.2
rref vref_s inp 10k
vre re_s 0 dc 0.2 ac 1
rre re_s inm 10k
cinp inp 0 1p
cinm inm 0 1p

x1 vdda 0 inp inm outp outn input_stage

* decision_ff input pair and the wire to it, as in input_stage
xldp vdda outp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xldn vdda outn vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
cwp outp 0 12f
cwn outn 0 11f

.control
* balance point
dc vre 0.19 0.21 0.0005
let vd = v(outp) - v(outn)
meas dc re_coarse when vd = 0
let fine_start = re_coarse - 0.5m
let fine_stop = re_coarse + 0.5m
dc vre $&fine_start $&fine_stop 10u
let vd = v(outp) - v(outn)
meas dc re_balance when vd = 0
let balance_mv = (re_balance - 0.2) * 1000
print balance_mv
alter vre dc = re_balance

* output pole
ac dec 20 1 10meg
let vdm = mag(v(outp) - v(outn))
meas ac a_low find vdm at = 1
let a_corner = a_low / sqrt(2)
meas ac f_pole when vdm = a_corner fall = 1
let pole_khz = f_pole / 1000
print pole_khz
set ac_plot = $curplot

* noise from 10 mHz, for flicker, to 100 MHz, where the output at fast is down to a
* hundredth of its white level; the trailing 1 keeps each source's integrated share
noise v(outp,outn) vre dec 10 10m 100meg 1
set integrated = $curplot
setplot previous

* input_noise.txt: frequency in Hz, output density in V/sqrt(Hz)
wrdata input_noise.txt onoise_spectrum

* gain at the balance point, from the lowest frequency
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let noise_gain_db = 20 * log10(gain)

* 1 Hz and the flattest point below the pole
* The flat region is read where the log-log slope is smallest between a thousandth and
* half of the pole: above 10 MHz the spectrum flattens again on capacitive feedthrough.
let slope = abs(deriv(ln(onoise_spectrum)) * frequency)
let f_low = {$ac_plot}.f_pole / 1000
let f_high = {$ac_plot}.f_pole / 2
let i_1hz = 0
let i_white = -1
let i = 0
while i lt length(frequency)
  if abs(ln(frequency[i])) lt abs(ln(frequency[i_1hz]))
    let i_1hz = i
  end
  if (frequency[i] ge f_low) and (frequency[i] le f_high)
    if i_white lt 0
      let i_white = i
    end
    if slope[i] lt slope[i_white]
      let i_white = i
    end
  end
  let i = i + 1
end
let onoise_1hz_uv = onoise_spectrum[i_1hz] * 1e6
let onoise_white_uv = onoise_spectrum[i_white] * 1e6
let white_hz = frequency[i_white]
let inoise_white_nv = onoise_white_uv / gain * 1000

* rms over the whole range, which a sample holds; estimates from .noise
let sampled_out_uv = {$integrated}.onoise_total * 1e6
let sampled_in_uv = sampled_out_uv / gain
let source_var = {$integrated}.onoise_total_rre ^ 2 + {$integrated}.onoise_total_rref ^ 2
let source_share_pct = 100 * source_var / {$integrated}.onoise_total ^ 2
print noise_gain_db onoise_1hz_uv onoise_white_uv white_hz inoise_white_nv
print sampled_out_uv sampled_in_uv source_share_pct
.endc
.end
