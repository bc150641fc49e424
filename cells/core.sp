* core: the drawn core, input stage, sources, calibration switches and capacitor
.subckt core VDDA VSS vref ibias dn dp cal calb ce re outp outn

xin VDDA VSS vref inm outp outn input_stage
xsrc VDDA VSS ibias dn dp out sources
xsw VDDA VSS cal calb out ce re inm ccal cal_switches
xcap VSS ccal cal_cap

* estimated wire loads
* out and inm run from the sources and the input stage to the switch column, about 60 um each
cwout out VSS 8f
cwinm inm VSS 8f
* ccal runs along the capacitor array
cwccal ccal VSS 15f
* ce and re run to the pads' edge of the core
cwce ce VSS 10f
cwre re VSS 10f
.ends
