* achrun_feedback: Cf, Krummenacher reset with leakage compensation, pole-zero replica
.subckt achrun_feedback vdd vss in out vref ib pz

xcf out in cap_cmim w=12.9u l=12.9u                               ; Cf 250 fF, plate on out

* tail currents from ib (100 nA)
* The reset's tail and its 6x replica set the pole-zero ratio, so they and their diode share
* one large unit, 4u/32u. A narrow unit passes a different current at the same W/L.
xmf0 ib ib vss vss sg13_lv_nmos w=1u l=8u ng=1 m=12               ; reference diode
xmf1 ib2 ib vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1               ; one twelfth, with its drain high
xmf2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=5              ; five units, so each of its copies passes a fifth
xmf3 ib3 ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1              ; one unit, about 1.7 nA into the tail diode
xmf4 ib3 ib3 vss vss sg13_lv_nmos w=1u l=128u ng=1 m=4            ; tail diode, four units
xmt tail ib3 vss vss sg13_lv_nmos w=1u l=128u ng=1 m=4             ; Krummenacher tail, 512 um2 for a 0.17 mV sigma
xmtr tailr ib3 vss vss sg13_lv_nmos w=1u l=128u ng=1 m=24          ; replica tail, 6x for C1/Cf

* Krummenacher pair
xmk1 in vref tail vss sg13_lv_nmos w=1u l=33u ng=1 m=1            ; sinks from the input, fast path; small W/L lifts Vgs, 33 um2 against its offset
xmk2 filt out tail vss sg13_lv_nmos w=1u l=33u ng=1 m=1           ; matched to xmk1
xmk3 filt filt vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1            ; slow side diode
xmk4 in filt vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1              ; leakage source into the input, 16 um2 against its share of the replica error
xcfilt filt vdd cap_cmim w=18u l=18u m=4                         ; 2 pF in four units, on 1/gm of 50 Mohm, 100 us, well below 1/tau_f

* pole-zero replica, 6x: pz gets six times the reset current
* xmr1 drains into a PMOS common-gate stage rather than a mirror, so its signal current
* reaches pz with no mirror error; pz sits too low for the pair's own drain.
xmr1 fr vref tailr vss sg13_lv_nmos w=0.3u l=10u ng=1 m=12        ; replica of xmk1 at the same W/L, small units keep the gate load on out low
xmr2 dump out tailr vss sg13_lv_nmos w=0.3u l=10u ng=1 m=12       ; replica of xmk2
xmr7 dump dump vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=6            ; holds xmr2's drain near the input's 0.84 V, as xmk2's
xmr8 fr ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=10              ; twice xmf1's current, 1.6 times the replica tail, into the fold
xmr9 pz vref fr vdd sg13_lv_pmos w=1u l=4u ng=1 m=1               ; common gate, holds fr near the drain voltage of xmk1
xmr4 pz filt vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=6              ; 6x the leakage source xmk4, from the same slow gate

* standing current of the fold, taken out of pz again
* A copy of one fold unit passes an identical common-gate device into the sink diode, so the
* units see the drain voltages of xmr8 and xmr6 and the DC left on pz stays small.
xmf5 frd ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1              ; one unit of xmr8
xmr9d ib4 vref frd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1            ; as xmr9
xmf6 ib4 ib4 vss vss sg13_lv_nmos w=1u l=64u ng=1 m=1             ; sink diode, long for a Vgs near the pz level
xmr6 pz ib4 vss vss sg13_lv_nmos w=1u l=64u ng=1 m=10             ; sinks the fold's standing current
.ends achrun_feedback
