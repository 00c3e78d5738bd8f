achrun block_power: quiescent supply power of each analog block, tracking with the sink parked
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/achrun_bias.spice
.include ../cells/achrun_ref.spice
.include ../cells/achrun_csa.spice
.include ../cells/achrun_feedback.spice
.include ../cells/achrun_shaper.spice
.include ../cells/achrun_sh.spice
.include ../cells/achrun_rundown.spice
.include ../cells/achrun_comp.spice
.include strip.spice

.param vdd=1.2

vdd vdd 0 {vdd}
xstrip in sig 0 strip

* reference current and threshold from the bench supply, as in the channel decks
vbench bench 0 dc {vdd}
iiref bench irefs dc 1u
rirefp irefs 0 100meg
rirefs irefs iref 1k
cirefp iref 0 2p
vvth vths 0 dc 0.3
rvth vths vth 1k
cvthp vth 0 2p

* one ammeter for each block's supply
vbias vdd vdd_bias dc 0
vref vdd vdd_ref dc 0
vcsa vdd vdd_csa dc 0
vfb vdd vdd_fb dc 0
vshp vdd vdd_shp dc 0
vsh vdd vdd_sh dc 0
vrd vdd vdd_rd dc 0
vcmp vdd vdd_cmp dc 0

xbias vdd_bias 0 ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias
xref vdd_ref 0 iref vth vref_sh vbn_rd vbc_rd achrun_ref
xcsa vdd_csa 0 in csa_out ib_csa achrun_csa
xfb vdd_fb 0 in csa_out vref_csa ib_fb pz achrun_feedback
xshp vdd_shp 0 csa_out sh_out sh_out vref_sh ib_shp pz holder_en achrun_shaper
xsh vdd_sh 0 sh_out hold track track_b achrun_sh
xrd vdd_rd 0 hold rd_en rd_en_b vbn_rd vbc_rd achrun_rundown
xcmp vdd_cmp 0 hold vth cmp ib_cmp achrun_comp

* tracking, sink parked, as the logic holds them between events
vtrack track 0 dc {vdd}
vtrackb track_b 0 dc 0
vrden rd_en 0 dc 0
vrdenb rd_en_b 0 dc {vdd}
xhen holder_en hen vdd 0 sg13g2_buf_2
vhen hen 0 dc {vdd}
xcmpload cmp_n cmp vdd 0 sg13g2_inv_1

.nodeset v(in)=0.82 v(xfb.filt)=0.96 v(csa_out)=0.44 v(xfb.fr)=0.82 v(xfb.tail)=0.29 v(xfb.tailr)=0.30
.nodeset v(pz)=0.35 v(sh_out)=0.35 v(xshp.vh)=0.40 v(xshp.d1)=0.43 v(xshp.d2)=0.47 v(xshp.ts)=0.75

.control
op
let supply = v(vdd)
let p_bias_uw = i(vbias) * supply * 1e6
let p_ref_uw = i(vref) * supply * 1e6
let p_csa_uw = i(vcsa) * supply * 1e6
let p_feedback_uw = i(vfb) * supply * 1e6
let p_shaper_uw = i(vshp) * supply * 1e6
let p_sh_uw = i(vsh) * supply * 1e6
let p_rundown_uw = i(vrd) * supply * 1e6
let p_comp_uw = i(vcmp) * supply * 1e6
let p_analog_uw = p_bias_uw + p_ref_uw + p_csa_uw + p_feedback_uw + p_shaper_uw + p_sh_uw + p_rundown_uw + p_comp_uw
echo "p_bias_uw = $&p_bias_uw"
echo "p_ref_uw = $&p_ref_uw"
echo "p_csa_uw = $&p_csa_uw"
echo "p_feedback_uw = $&p_feedback_uw"
echo "p_shaper_uw = $&p_shaper_uw"
echo "p_sh_uw = $&p_sh_uw"
echo "p_rundown_uw = $&p_rundown_uw"
echo "p_comp_uw = $&p_comp_uw"
echo "p_analog_uw = $&p_analog_uw"
.endc
.end
