* achrun_rundown: cascoded 400 nA run-down sink, steered between a dump node and hold
.subckt achrun_rundown vdd vss hold rd_en rd_en_b vbn vbc

* sink, two units of the reference stack
xsink1 tail vbn vss vss sg13_lv_nmos w=22.4u l=14u ng=1 m=1 ; 200 nA unit, W/L 1.6 in weak inversion, 314 um2 for 0.6% sigma
xsink2 tail vbn vss vss sg13_lv_nmos w=22.4u l=14u ng=1 m=1 ; as xsink1

* cascode
xcas1 steer vgc tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1 ; weak inversion for a 0.13 V knee
xcas2 steer vgc tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1 ; as xcas1

* cascode gate amplifier, holds tail at vbc (vth/2)
* Its gain of about 35 keeps tail within 0.3 mV as the hold node runs from 0.8 to 0.3 V.
* Note that its 0.13 uA returns through vss along with the sink current.
xbn bias vbn vss vss sg13_lv_nmos w=6u l=14u ng=1 m=1 ; unit length, 24 to 33 nA
xbp bias bias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 ; short, so the bias is up within the supply ramp
xatail amp_s bias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 ; 85 to 110 nA
xa1 vgc tail amp_s vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; small, little load on tail
xa2 amp_d vbc amp_s vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; as xa1
xa3 amp_d amp_d vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1 ; mirror pole above the loop's crossover
xa4 vgc amp_d vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1 ; as xa3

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
