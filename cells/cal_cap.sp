* Calibration capacitor, 20 pF as four 5 pF MIM units, top plates on ccal
.subckt cal_cap VSS ccal

* 57.7 um squares: 1.5 fF/um2 of area plus the model's edge term gives 5.00 pF each
xunit1 ccal VSS cap_cmim w=57.7u l=57.7u
xunit2 ccal VSS cap_cmim w=57.7u l=57.7u
xunit3 ccal VSS cap_cmim w=57.7u l=57.7u
xunit4 ccal VSS cap_cmim w=57.7u l=57.7u

.ends cal_cap
