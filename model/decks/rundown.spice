achrun model: run-down slope, start step and comparator delay on the hold capacitor
.include @HEADER@
.include @NETLIST@
.include @STDCELL@

.param vstart=0.8 tq=0.61u thold=0.99u tgap=50n

vdd vdd 0 {vdd}

* reference current and threshold, through their source impedances
iiref vdd irefs dc 1u
rirefp irefs 0 100meg
rirefs irefs iref 1k
cirefp iref 0 2p
vvth vths 0 dc 0.3
rvth vths vth 1k
cvthp vth 0 2p

* the shaper output stands in as a source at the held level, through the shaper's output resistance
vin sh_src 0 dc {vstart}
rin sh_src sh_out 300

xbias vdd 0 ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias
xref vdd 0 iref vth vref_sh vbn_rd vbc_rd achrun_ref
xsh vdd 0 sh_out hold track track_b achrun_sh
xrd vdd 0 hold rd_en rd_en_b vbn_rd vbc_rd achrun_rundown
xcmp vdd 0 hold vth cmp ib_cmp achrun_comp
xcw_sh sh_out 0 cparasitic c=20f

* control lines as the logic's output cells drive them, and the flip-flop input as the comparator's load
xtrk track trk vdd 0 sg13g2_buf_2
xtrkb track_b trk vdd 0 sg13g2_inv_2
xrden rd_en rden vdd 0 sg13g2_buf_2
xrdenb rd_en_b rden vdd 0 sg13g2_inv_2
xcmpload cmp_n cmp vdd 0 sg13g2_inv_1

vtrk trk 0 pwl(0 {vdd} {tq+thold} {vdd} {tq+thold+0.1n} 0)
vrden rden 0 pwl(0 0 {tq+thold+tgap} 0 {tq+thold+tgap+0.1n} {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(hold) v(cmp)

* run-down from the held level, with the comparator on the hold node
tran 2n 16u 0 10n
wrdata rundown.data v(hold) v(cmp)

* droop over the conversion with the sink steered away
alterparam tgap = 1
reset
tran 10n 8.1u 0 50n
meas tran droop_a find v(hold) at=1.65u
meas tran droop_b find v(hold) at=8.05u
let droop_v_per_us = (droop_a - droop_b) / 6.4
echo "droop_v_per_us = $&droop_v_per_us"
.endc
.end
