* The cells of bench loop_mismatch
* core, extracted by Magic
.subckt core VDDA VSS vref ibias dn dp cal calb ce re outp outn
X0 VDDA outn xin_rail VDDA sg13_lv_pmos w=0.4u l=8u
.ends
