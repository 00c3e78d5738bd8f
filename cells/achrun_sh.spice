* achrun_sh: CMOS sample-and-hold switch and 4 pF hold capacitor
.subckt achrun_sh vdd vss in hold track track_b

* transmission gate
* Both halves are near threshold mid-range at ss, 1.08 V, 0 C. Fingers of 5 um avoid the
* narrow-width rise in threshold, which doubled R_on at 1.25 um fingers.
xsw_n in track hold vss sg13_lv_nmos w=15u l=0.13u ng=3 m=1 ; R_on under 3.4 kohm from 0.3 to 0.85 V at ss, 0 C
xsw_p in track_b hold vdd sg13_lv_pmos w=15u l=0.13u ng=3 m=1 ; same W, so the gate overlaps cancel on the hold edge

* hold capacitor, top plate on hold
xchold hold vss cap_cmim w=51.6u l=51.6u ; 4.0 pF typical

* hold wire to the comparator and the sink, about 100 um
xcw1 hold vss cparasitic c=10f
.ends achrun_sh
