* achrun_feedback: Cf, Krummenacher reset with leakage compensation, pole-zero replica
.subckt achrun_feedback vdd vss in out vref ib pz

xcf out in cap_cmim w=12.9u l=12.9u                               ; Cf 250 fF, plate on out

* tail currents from ib (25 nA)
* The reset's tail and its replica set the pole-zero ratio, so they and their diode are drawn from
* one long unit, 1u/128u, the replica's 3% wider. A wide unit would leave the diode too little Vgs
* to stay saturated at these currents.
xmf0 ib ib vss vss sg13_lv_nmos w=1u l=8u ng=1 m=3                ; reference diode
xmf1 ib2 ib vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1               ; one third, with its drain high
xmf2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=5              ; five units, so each of its copies passes a fifth
xcib2 ib2 vdd cap_cmim w=28u l=28u m=6                           ; 7 pF in six units on the diode's 1/gm, so the reference's noise stays below the band
xmf3 ib3 ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1              ; one unit, about 1.7 nA into the tail diode
xmf4 ib3 ib3 vss vss sg13_lv_nmos w=1u l=128u ng=1 m=4            ; tail diode, four units
xmt tail ib3 vss vss sg13_lv_nmos w=1u l=128u ng=1 m=4             ; Krummenacher tail, 512 um2 for a 0.17 mV sigma
xmtr tailr ib3 vss vss sg13_lv_nmos w=1.02u l=128u ng=1 m=36       ; replica tail, 9.3x: 2% wide units match C1 to the effective Cf (1.03u left 0.6 LSB after 100 fC at ss_70c)

* Krummenacher pair
xmk1 in vref tail vss sg13_lv_nmos w=1u l=33u ng=1 m=1            ; sinks from the input, fast path; small W/L lifts Vgs, 33 um2 against its offset
xmk2 filt out tail vss sg13_lv_nmos w=1u l=33u ng=1 m=1           ; matched to xmk1
xmk3 filt filt vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1            ; slow side diode
xmk4 in filt vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1              ; leakage source into the input, 16 um2 against its share of the replica error
xcfilt filt vdd cap_cmim w=18u l=18u m=4                         ; 2 pF in four units, on 1/gm of 50 Mohm, 100 us, well below 1/tau_f

* pole-zero replica: pz gets 9.3 times the reset current
* xmr1 drains into a PMOS common-gate stage rather than a mirror, so its signal current
* reaches pz with no mirror error; pz sits too low for the pair's own drain.
* The replica pair runs at the main pair's current density. At half of it the split is about 3%
* steeper, and no one C1 then matches both a 16 fC tail and an over-range ramp.
xmr1 fr vref tailr vss sg13_lv_nmos w=0.3u l=10u ng=1 m=9         ; nine units at xmk1's W/L, small and fast for the held amplitude's linearity
xmr2 dump out tailr vss sg13_lv_nmos w=0.3u l=10u ng=1 m=9        ; replica of xmk2
xmr7 dump dump vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=9            ; holds xmr2's drain near the input's 0.84 V, as xmk2's
xmr8 fr ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=10              ; twice xmf1's current, 0.9 to 1.06 times the replica tail, so that its noise into pz stays low
xmr9 pz vcg fr vdd sg13_lv_pmos w=1u l=4u ng=1 m=1                ; common gate, holds fr just below the input's voltage
xmr4 pz filt vdd vdd sg13_lv_pmos w=2.06u l=8u ng=1 m=9           ; 9.3x the leakage source xmk4, from the same slow gate

* common-gate bias, one Vsg of the CSA's input device and one of xmr9 below vdd
* In an over-range event xmr1 stops, pz gains the current that it passed at rest, and fr rises
* as xmr9 takes the whole fold. fr sits 20 to 50 mV below in so that xmr8 keeps its headroom at
* ss_70c, which brings the over-range figures of the two slow corners about 0.1 LSB closer.
* vref_csa does not track in over the corners.
xmc1 vca vca vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1              ; near xm1's current density
xmc2 vcg vcg vca vdd sg13_lv_pmos w=0.5u l=4u ng=1 m=1            ; half xmr9's width at about twice its current, which sets fr below in
xmc3 vcg ib vss vss sg13_lv_nmos w=1u l=8u ng=1 m=2               ; two units of xmf1

* standing current of the fold, taken out of pz again
* A copy of one fold unit passes an identical common-gate device into the sink diode, so the
* units see the drain voltages of xmr8 and xmr6 and the DC left on pz stays small.
xmf5 frd ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1              ; one unit of xmr8
xmr9d ib4 vcg frd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1             ; as xmr9
xmf6 ib4 ib4 vss vss sg13_lv_nmos w=1u l=64u ng=1 m=1             ; sink diode, long for a Vgs near the pz level
xcib4 ib4 vss cap_cmim w=28u l=28u m=6                           ; 7 pF in six units, so the sink reference's noise, ten times over, stays below the band
xmr6 pz ib4 vss vss sg13_lv_nmos w=1u l=64u ng=1 m=10             ; sinks the fold's standing current
.ends achrun_feedback
