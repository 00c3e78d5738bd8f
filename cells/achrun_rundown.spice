* achrun_rundown: cascoded 400 nA run-down sink, steered between a dump node and hold
.subckt achrun_rundown vdd vss hold rd_en rd_en_b vbn vbc

* sink, two units of the reference stack
xsink1 tail vbn vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1 ; 200 nA unit, W/L 1.6 in weak inversion for a Vdsat of 0.13 V at 70 C
xsink2 tail vbn vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1 ; as xsink1

* cascode
xcas1 steer vbc tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1 ; weak inversion, Vdsat 0.12 V at 70 C, small drain on the hold node
xcas2 steer vbc tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1 ; as xcas1

* steering switches
xsw_hold hold rd_en steer vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; small, its off leakage into hold is under 1 pA at ff, 70 C
xsw_dump dump rd_en_b steer vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; as xsw_hold

* dump node
* The sink is parked on a PMOS diode rather than on vdd, which holds the steering node at
* 0.43 to 0.79 V over the corners, inside the held range. Switching onto hold then shares
* little charge with it.
xdump dump dump vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 m=1 ; W/L 1/8 sets the parking level

* steering node wire to the hold node, about 40 um
xcw1 steer vss cparasitic c=4f
.ends achrun_rundown
