* achrun_shaper: CR-RC shaper around a two-stage amplifier, with reference buffer and baseline holder
.subckt achrun_shaper vdd vss in out fb vref ib pz

* bias from ib (2 uA)
xmb1 ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1                ; 2 uA reference diode
xmb2 vbp ib vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1                ; copy of the 2 uA into the PMOS reference
xmb3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1              ; PMOS reference, 2 uA
xmb4 vbh vbp vdd vdd sg13_lv_pmos w=1u l=40u ng=1 m=1             ; 25 nA for the holder
xmb5 vbh vbh vss vss sg13_lv_nmos w=0.5u l=40u ng=1 m=12          ; W/L 1/80 a unit, well above its off leakage at ff and 70 C
xmb6 vbhp vbh vss vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1            ; 2 nA
xmb7 vbhp vbhp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1             ; 2 nA diode for the holder tail

* CR-RC network, tau = R1 C1 = R2 C2
xc1 in pz cap_cmim w=48u l=48u                                    ; C1 3.46 pF, 12x the reset replica's effective Cf, large to keep R1 noise low
xr1 pz refb vss rppd w=0.5e-6 l=68.9e-6 b=6                        ; R1 250 kohm
xc2 fb fbk cap_cmim w=25.8u l=25.8u                              ; C2 1 pF
xr2 fb fbk vss rppd w=0.5e-6 l=83.4e-6 b=19                       ; R2 0.87 Mohm
xr3 fbk refb vss rppd w=0.5e-6 l=38e-6 b=1                         ; R3 39 kohm, G = 1 + R2/R3 = 23

* main amplifier, first stage, PMOS pair in weak inversion, wells on the common source
xmt ts vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 m=1               ; tail 8 uA
xma1 d1 fbk ts ts sg13_lv_pmos w=10u l=1u ng=2 m=1                ; pair laid ABBA, A half
xmb1p d2 pz ts ts sg13_lv_pmos w=10u l=1u ng=2 m=1                ; B half
xmb2p d2 pz ts ts sg13_lv_pmos w=10u l=1u ng=2 m=1                ; B half
xma2 d1 fbk ts ts sg13_lv_pmos w=10u l=1u ng=2 m=1                ; A half
xml1 d1 d1 vss vss sg13_lv_nmos w=3u l=6u ng=1 m=1                ; mirror load, low gm and 18 um2 against its share of the offset
xml2 d2 d1 vss vss sg13_lv_nmos w=3u l=6u ng=1 m=1                 ; matched to xml1

* main amplifier, second stage and compensation
xm6 out d2 vss vss sg13_lv_nmos w=4.3u l=2u ng=1 m=1              ; 20 uA common source, W/L 4.3 times the load's at 4.3 times its current, so d2 rests near the load's Vgs at every corner
xm7 out vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 m=1              ; 20 uA load
xcc out cz cap_cmim w=18.3u l=18.3u                               ; Cc 0.5 pF
xrz cz d2 vss rppd w=0.5e-6 l=70e-6 b=0                          ; nulling resistor, 21 kohm, a left-half-plane zero near the crossover against the hold load

* reference buffer, unity gain: R1 and R3 return here, never to the 50 kohm vref itself
xbt bts vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1               ; tail 1 uA
xba bd1 refb bts bts sg13_lv_pmos w=10u l=1u ng=1 m=1              ; 10 um2 a side
xbb bd2 vref bts bts sg13_lv_pmos w=10u l=1u ng=1 m=1              ; matched to xba
xbl1 bd1 bd1 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1               ; mirror load
xbl2 bd2 bd1 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1               ; matched to xbl1
xb6 refb bd2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1            ; 4 uA output device, sinks the R3 signal current
xb7 refb vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1              ; 4 uA
xbc refb bcz cap_cmim w=18.3u l=18.3u                             ; Cc 0.5 pF
xbrz bcz bd2 vss rppd w=0.5e-6 l=20e-6 b=0                         ; nulling resistor, about 10 kohm

* baseline holder: slow OTA on a 20 pF integrator, trimming the first stage's balance
* The trim acts on d2, where 0.35 uA moves the output by 75 mV, to keep the trim devices' noise off
* the signal path. The pair is PMOS with its wells on vdd, so that the pulse on fb, which turns
* xhb off, neither drags the common source nor couples through it into vref.
xht hts vbhp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1              ; tail 2 nA
xha hd1 vref hts vdd sg13_lv_pmos w=10u l=10u ng=1 m=1            ; big pair, its offset is the pedestal's
xhb vh fb hts vdd sg13_lv_pmos w=10u l=10u ng=1 m=1                ; matched to xha
xhl1 hd1 hd1 vss vss sg13_lv_nmos w=0.3u l=60u ng=1 m=1           ; W/L 1/200 keeps the off leakage at ff and 70 C under 0.1 nA
xhl2 vh hd1 vss vss sg13_lv_nmos w=0.3u l=60u ng=1 m=1             ; matched to xhl1
xch vh vss cap_cmim w=115.5u l=115.5u                             ; 20 pF; with the 2 nA tail, a 16 fC pulse moves the baseline by 0.15 LSB
xhs d2 vh hsrc vss sg13_lv_nmos w=3u l=10u ng=1 m=1              ; trim sink, 0.35 uA near vh = 0.4 V, small gate against tunnelling onto vh
xrhs hsrc vss vss rppd w=0.5e-6 l=96e-6 b=5                         ; 300 kohm, the trim's gm falls to 2.4 uS
xhp d2 vbp vdd vdd sg13_lv_pmos w=0.7u l=2u ng=1 m=1              ; fixed 0.35 uA source

* wire loads
xcw1 out vss cparasitic c=30f     ; 300 um to the hold switch and the resistors
xcw2 pz vss cparasitic c=10f      ; 100 um
xcw3 fbk vss cparasitic c=10f     ; 100 um
xcw4 refb vss cparasitic c=20f    ; 200 um to R1 and R3
.ends achrun_shaper
