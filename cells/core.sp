* core: the drawn core, input stage, sources, calibration switches and capacitor
.subckt core VDDA VSS vref ibias dn dp cal calb ce re outp outn

xin VDDA VSS vref inm outp outn input_stage
xsrc VDDA VSS ibias dn dp out sources
xsw VDDA VSS cal calb out ce re inm ccal cal_switches
xcap VSS ccal cal_cap

* No estimated wire loads here: the drawn core's extraction carries the real ones.
.ends
