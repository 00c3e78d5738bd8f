achrun shaper_loop: shaper amplifier loop gain in its CR-RC feedback, broken between its output and the network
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

* reference current and threshold, through their source impedances
iiref vdd irefs dc 1u
rirefp irefs 0 100meg
rirefs irefs iref 1k
cirefp iref 0 2p
vvth vths 0 dc 0.3
rvth vths vth 1k
cvthp vth 0 2p

xbias vdd 0 ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias
xref vdd 0 iref vth vref_sh vbn_rd vbc_rd achrun_ref

xcsa vdd 0 in csa_out ib_csa achrun_csa
xfb vdd 0 in csa_out vref_csa ib_fb pz achrun_feedback

* Middlebrook's probe between the amplifier output (sh_out, with the hold switch) and the
* CR-RC network (fb): a series voltage source and a shunt current source, each driven in one
* of two runs
xshp vdd 0 csa_out sh_out fb vref_sh ib_shp pz holder_en achrun_shaper
vinj fb sh_out dc 0 ac 0
iinj 0 sh_out dc 0 ac 0
xsh vdd 0 sh_out hold track track_b achrun_sh
xrd vdd 0 hold rd_en rd_en_b vbn_rd vbc_rd achrun_rundown
xcmp vdd 0 hold vth cmp ib_cmp achrun_comp

.include core_wires.spice

xtrk track trk vdd 0 sg13g2_buf_2
xtrkb track_b trk vdd 0 sg13g2_inv_2
xrden rd_en rden vdd 0 sg13g2_buf_2
xrdenb rd_en_b rden vdd 0 sg13g2_inv_2
xhen holder_en hen vdd 0 sg13g2_buf_2
vtrk trk 0 dc {vdd}
vrden rden 0 dc 0
vhen hen 0 dc {vdd}

.nodeset v(in)=0.82 v(xfb.filt)=0.97

.control
save v(sh_out) v(fb) i(vinj)
alter vinj acmag = 1
ac dec 40 100 1g
let tv = -v(sh_out)/v(fb)
set vrun = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 100 1g
let ti = -(1 + i(vinj))/i(vinj)
let tvb = {$vrun}.tv
let loop = (tvb*ti - 1)/(tvb + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=1
meas ac deg_cross find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + deg_cross
let f_cross_mhz = f_cross / 1e6
echo "pm_deg = $&pm_deg"
echo "f_cross_mhz = $&f_cross_mhz"
.endc
.end
