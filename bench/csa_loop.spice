achrun csa_loop: CSA loop gain with the strip at {cdet}, broken at the CSA output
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

.param vdd=1.2 cdet=10p

vdd vdd 0 {vdd}
xstrip in sig 0 strip cdet={cdet}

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

* Middlebrook's probe between the CSA output (drive) and its loads (csa_out): a series
* voltage source and a shunt current source, each driven in one of two runs
xcsa vdd 0 in drive ib_csa achrun_csa
vinj csa_out drive dc 0 ac 0
iinj 0 drive dc 0 ac 0
xfb vdd 0 in csa_out vref_csa ib_fb pz achrun_feedback
xshp vdd 0 csa_out sh_out sh_out vref_sh ib_shp pz holder_en achrun_shaper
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

* probe of the cascode xm3: a copy of it at the cascode's bias, for its saturation voltage, which
* the extracted CSA cannot report by device name
xprobe probe_d probe_g probe_s 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
vprobe_d probe_d 0 dc 0
vprobe_g probe_g 0 dc 0
vprobe_s probe_s 0 dc 0

.control
* cascode headroom: Vds of xm3 against the Vdsat of its copy at the same bias
op
let out_v = v(csa_out)
let gate_v = v(xcsa.vbc)
let fold_v = v(xcsa.fold)
let vds_mv = (out_v - fold_v) * 1e3
let fold_mv = fold_v * 1e3
echo "fold_mv = $&fold_mv"
set vds_mv = "$&vds_mv"
alter vprobe_d dc = out_v
alter vprobe_g dc = gate_v
alter vprobe_s dc = fold_v
op
let cascode_margin_mv = $vds_mv - @n.xprobe.nsg13_lv_nmos[vdss] * 1e3
echo "cascode_margin_mv = $&cascode_margin_mv"

save v(drive) v(csa_out) i(vinj) v(xcsa.vbc) v(xcsa.fold) @n.xprobe.nsg13_lv_nmos[vdss]
alter vinj acmag = 1
ac dec 40 100 1g
let tv = -v(drive)/v(csa_out)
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
meas ac gain_1mhz find loop_db at=1e6
let loop_1mhz_db = gain_1mhz
echo "loop_1mhz_db = $&loop_1mhz_db"
.endc
.end
