* Pulsed 20 nA pull-down and pull-up sources, mirrored from IBIAS
.subckt sources VDDA VSS ibias dn dp out

* NMOS mirrors are ladders of 10 um long devices in series, one or two 2 um fingers
* in each rung. A single 10 um device loses up to 15 % to DIBL at ff/60 C, because
* IBIAS sits at only 0.15 V there. The reference and the PMOS feed each sit under a
* wide cascode on ibias, so their ladders see about the same drain voltage as the
* sink does behind its switch.
*
* The pull-up carries the estimate's gain: IBIAS times feed over reference times the
* PMOS copies over their diode. The reference and the feed are therefore 16 rungs
* (320 um2 each), and the PMOS devices are long. The sink's error cancels in Kf, so
* it is one ladder of eight rungs of two fingers. Its fingers are 2.01 um, which
* centres the pull-down between the corners (the shallower ladder reads 2 % lower
* at ff/60 C than at ss/0 C). Every finger is a device of its own in the extracted
* netlist and costs time in every whole-circuit run, so the fingers are wide.

* reference
xref_cas ibias ibias ref VSS sg13_lv_nmos w=10u l=1u ng=1           $ wide: small Vgs, sets ref near the sink drain level
xref_1 ref ibias ref_1 VSS sg13_lv_nmos w=2u l=10u ng=1            $ 5 nA
xref_2 ref_1 ibias ref_2 VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung
xref_3 ref_2 ibias ref_3 VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung
xref_4 ref_3 ibias ref_4 VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung
xref_5 ref_4 ibias ref_5 VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung
xref_6 ref_5 ibias ref_6 VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung
xref_7 ref_6 ibias ref_7 VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung
xref_8 ref_7 ibias ref_8 VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung
xref_9 ref_8 ibias ref_9 VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung
xref_10 ref_9 ibias ref_10 VSS sg13_lv_nmos w=2u l=10u ng=1        $ rung
xref_11 ref_10 ibias ref_11 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xref_12 ref_11 ibias ref_12 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xref_13 ref_12 ibias ref_13 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xref_14 ref_13 ibias ref_14 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xref_15 ref_14 ibias ref_15 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xref_16 ref_15 ibias VSS VSS sg13_lv_nmos w=2u l=10u ng=1          $ rung

* sink
xsink_1 sink ibias sink_1 VSS sg13_lv_nmos w=4.02u l=10u ng=2         $ four times the reference
xsink_2 sink_1 ibias sink_2 VSS sg13_lv_nmos w=4.02u l=10u ng=2       $ rung
xsink_3 sink_2 ibias sink_3 VSS sg13_lv_nmos w=4.02u l=10u ng=2       $ rung
xsink_4 sink_3 ibias sink_4 VSS sg13_lv_nmos w=4.02u l=10u ng=2       $ rung
xsink_5 sink_4 ibias sink_5 VSS sg13_lv_nmos w=4.02u l=10u ng=2       $ rung
xsink_6 sink_5 ibias sink_6 VSS sg13_lv_nmos w=4.02u l=10u ng=2       $ rung
xsink_7 sink_6 ibias sink_7 VSS sg13_lv_nmos w=4.02u l=10u ng=2       $ rung
xsink_8 sink_7 ibias VSS VSS sg13_lv_nmos w=4.02u l=10u ng=2          $ rung

* PMOS bias feed
xfeed_cas pbias ibias feed VSS sg13_lv_nmos w=10u l=1u ng=1        $ same as xref_cas, so the feed sees the reference's drain voltage
xfeed_1 feed ibias feed_1 VSS sg13_lv_nmos w=2u l=10u ng=1         $ matched to the reference
xfeed_2 feed_1 ibias feed_2 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xfeed_3 feed_2 ibias feed_3 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xfeed_4 feed_3 ibias feed_4 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xfeed_5 feed_4 ibias feed_5 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xfeed_6 feed_5 ibias feed_6 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xfeed_7 feed_6 ibias feed_7 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xfeed_8 feed_7 ibias feed_8 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xfeed_9 feed_8 ibias feed_9 VSS sg13_lv_nmos w=2u l=10u ng=1       $ rung
xfeed_10 feed_9 ibias feed_10 VSS sg13_lv_nmos w=2u l=10u ng=1     $ rung
xfeed_11 feed_10 ibias feed_11 VSS sg13_lv_nmos w=2u l=10u ng=1    $ rung
xfeed_12 feed_11 ibias feed_12 VSS sg13_lv_nmos w=2u l=10u ng=1    $ rung
xfeed_13 feed_12 ibias feed_13 VSS sg13_lv_nmos w=2u l=10u ng=1    $ rung
xfeed_14 feed_13 ibias feed_14 VSS sg13_lv_nmos w=2u l=10u ng=1    $ rung
xfeed_15 feed_14 ibias feed_15 VSS sg13_lv_nmos w=2u l=10u ng=1    $ rung
xfeed_16 feed_15 ibias VSS VSS sg13_lv_nmos w=2u l=10u ng=1        $ rung

* PMOS diode and source copies
* Five long devices, the diode and four copies, 128 um2 each in two fingers. The
* diode's error is shared by all four copies, so it is as large as one of them.
* W/L = 2 keeps Vsg near 0.3 V at ss/0 C, which leaves the feed 0.15 V at
* VDDA = 0.45 V. The copies' fingers are 8.12 um, 1.5 % wider than the diode's,
* because the feed carries 0.8 to 2.4 % less than IBIAS: the 980 um2 of gate on
* ibias tunnels the rest into the channels below it.
xpdiode pbias pbias VDDA VDDA sg13_lv_pmos w=16u l=8u ng=2         $ 5 nA
xsource1 source pbias VDDA VDDA sg13_lv_pmos w=16.24u l=8u ng=2     $ copy
xsource2 source pbias VDDA VDDA sg13_lv_pmos w=16.24u l=8u ng=2     $ copy
xsource3 source pbias VDDA VDDA sg13_lv_pmos w=16.24u l=8u ng=2     $ copy
xsource4 source pbias VDDA VDDA sg13_lv_pmos w=16.24u l=8u ng=2     $ copy

* pull-down steering
* The sink never stops. Between pulses its current comes from VDDA, so node
* sink moves by tens of mV instead of falling to VSS. Cutting the sink off
* would kick ibias by about 10 mV at every edge (10 % pattern dependence).
xsink_out sink dn out VSS sg13_lv_nmos w=1u l=1u ng=1              $ 20 nA at Vgs 0.26 V (ss), off at Vgs -0.2 V
xsink_idle sink dnb VDDA VSS sg13_lv_nmos w=0.3u l=5u ng=1         $ weak: parks sink near 0.26 V at tt
xdn_invp dnb dn VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1          $ minimum
xdn_invn dnb dn VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1             $ long: ff leakage

* pull-up steering
* Two PMOS steer the copies onto out or into VSS, each with its gate at 0 when on, so
* node source rests at about one Vsg in both states and the large copy drains share
* little charge with out at the first pulse of a run. The idle device is a little
* longer than the out switch, since at ff/60 C the switch runs in triode and holds
* source just above out. The copies keep 0.1 V at ss and 0.45 V whatever out does,
* where an NMOS switch gave 15.7 nA at out = 0.25 V.
xsource_out out dpb source source sg13_lv_pmos w=2u l=0.5u ng=1    $ own well, 20 nA at Vsg 0.33 V (ss)
xsource_idle VSS dp source source sg13_lv_pmos w=2u l=0.9u ng=1    $ own well, source 15 mV above the out switch
xdp_invp dpb dp VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1          $ minimum
xdp_invn dpb dp VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1             $ long: ff leakage

.ends sources
