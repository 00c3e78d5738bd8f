* achrun_bias: constant-gm beta multiplier with start-up

.subckt achrun_bias vdd vss ib_csa ib_fb ib_shp ib_cmp vref_csa

* core, 1:4 in weak inversion
xn1 vbn vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 m=2 ; 32 um2 for matching, weak inversion at 1 uA
xn2a dn2 vbn src vss sg13_lv_nmos w=8u l=2u ng=1 m=2 ; four copies of xn1, separate for matching
xn2b dn2 vbn src vss sg13_lv_nmos w=8u l=2u ng=1 m=2
xn2c dn2 vbn src vss sg13_lv_nmos w=8u l=2u ng=1 m=2
xn2d dn2 vbn src vss sg13_lv_nmos w=8u l=2u ng=1 m=2
xr1 src vss vss rppd w=0.5e-6 l=42.2e-6 b=1 ; 43 kohm, 1 uA with 44 mV across it

* Without a cascode xn2a-d sit at a far higher Vds than xn1, and the halo devices lose
* threshold with drain voltage, so the core current moved 8% over the supply range. We
* cascode them to keep their drains about 0.1 V above vbn, which cuts that to about 1%.
xn6 vcn vcn vbn vss sg13_lv_nmos w=2u l=2u ng=1 m=2 ; two of W/L 1, the cascode's gate sits one Vgs above vbn
xn7 vbp vcn dn2 vss sg13_lv_nmos w=16u l=2u ng=1 m=2 ; two of W/L 8, puts dn2 about 0.1 V above vbn

* core mirror
* Long units (1u/8u) for a low gm, because every output carries the mirror's noise and the CSA's
* fold sink multiplies its share by 16
xp1 vcn vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=2 ; two units, 1 uA
xp2 vbp vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=2 ; two units

* outputs
xp3 ib_csa vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=10 ; 10 units, 5 uA
xp4 ib_shp vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=4 ; 4 units, 2 uA
xp5 ib_cmp vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=4 ; 4 units, 2 uA
xp6 ib_fb vbp vdd vdd sg13_lv_pmos w=1u l=160u ng=1 m=1 ; twenty units in length, 25 nA with high ro
xcw1 ib_csa vss cparasitic c=15f ; 150 um to the CSA
xcw2 ib_fb vss cparasitic c=15f ; 150 um to the feedback
xcw3 ib_shp vss cparasitic c=25f ; 250 um to the shaper
xcw4 ib_cmp vss cparasitic c=35f ; 350 um to the comparator

* vref_csa
xp7 vref_csa vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1 ; one unit, 0.5 uA
xr3 vref_csa vss vss rppd w=0.5u l=85u b=19 ; 880 kohm
xc2 vref_csa vss cap_cmim w=30u l=30u ; 1.35 pF, low noise on the reset gates
xcw5 vref_csa vss cparasitic c=15f ; 150 um to the feedback

* start-up
* While vbn is low, the weak pull-up holds start high and xn5 pulls vbp down. Once the core
* runs, xn4 holds start near vss and xn5 sees a negative Vgs, so it is off at every corner.
xn4 start vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 ; an eighth of xn1, 125 nA against 30 nA
xp8 start vss pull1 vdd sg13_lv_pmos w=0.15u l=50u ng=1 m=1 ; four long devices in series, 30 nA
xp9 pull1 vss pull2 vdd sg13_lv_pmos w=0.15u l=50u ng=1 m=1
xp10 pull2 vss pull3 vdd sg13_lv_pmos w=0.15u l=50u ng=1 m=1
xp11 pull3 vss vdd vdd sg13_lv_pmos w=0.15u l=50u ng=1 m=1
xn5 vbp start vbn vss sg13_lv_nmos w=1u l=1u ng=1 m=1 ; injector, about 1 uA when on
xc3 start vdd cap_cmim w=14u l=14u ; 0.3 pF, lifts start with a fast ramp

.ends achrun_bias
