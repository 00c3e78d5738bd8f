* achrun front end and hold path as the block benches load it
* The deck gives vdd, the strip on in, and the control inputs trk, rden and hen. The logic
* lowers holder_en 50 to 75 ns after a trigger and raises it 10 us later, so event decks lower
* hen 75 ns after the charge, and the others hold it high.

* reference current and threshold, through their source impedances
iiref vdd irefs dc 1u
rirefp irefs 0 100meg
rirefs irefs iref 1k
cirefp iref 0 2p
vvth vths 0 dc 0.3
rvth vths vth 1k
cvthp vth 0 2p

* bias and references
xbias vdd 0 ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias
xref vdd 0 iref vth vref_sh vbn_rd vbc_rd achrun_ref

* signal chain
xcsa vdd 0 in csa_out ib_csa achrun_csa
xfb vdd 0 in csa_out vref_csa ib_fb pz achrun_feedback
xshp vdd 0 csa_out sh_out sh_out vref_sh ib_shp pz holder_en achrun_shaper
xsh vdd 0 sh_out hold track track_b achrun_sh
xrd vdd 0 hold rd_en rd_en_b vbn_rd vbc_rd achrun_rundown
xcmp vdd 0 hold vth cmp ib_cmp achrun_comp

.include core_wires.spice

* control lines as the logic's output cells drive them, and the flip-flop input as the comparator's load
xtrk track trk vdd 0 sg13g2_buf_2
xtrkb track_b trk vdd 0 sg13g2_inv_2
xrden rd_en rden vdd 0 sg13g2_buf_2
xrdenb rd_en_b rden vdd 0 sg13g2_inv_2
xhen holder_en hen vdd 0 sg13g2_buf_2
xcmpload cmp_n cmp vdd 0 sg13g2_inv_1
