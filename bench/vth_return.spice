achrun vth_return: code against an offset between vth's return and vssa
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

.param vdd=1.2 offset=0 tstep=1 thold=2u rforce=10

vdd vdd 0 {vdd}
xstrip in sig 0 strip

* vssa is node 0; the threshold source returns through voff, which steps to offset at tstep
iiref vdd irefs dc 1u
rirefp irefs 0 100meg
rirefs irefs iref 1k
cirefp iref 0 2p
vvth vths vret dc 0.3
voff vret 0 dc {offset} pwl(0 0 {tstep} 0 {tstep+1n} {offset})
rvth vths vth 1k
cvthp vth 0 2p

xbias vdd 0 ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias
xref vdd 0 iref vth vref_sh vbn_rd vbc_rd achrun_ref
xcsa vdd 0 in csa_out ib_csa achrun_csa
xfb vdd 0 in csa_out vref_csa ib_fb pz achrun_feedback
xshp vdd 0 csa_out sh_out sh_out vref_sh ib_shp pz holder_en achrun_shaper
xsh vdd 0 sh_out hold track track_b achrun_sh
xrd vdd 0 hold rd_en rd_en_b vbn_rd vbc_rd achrun_rundown
xcmp vdd 0 hold vth cmp ib_cmp achrun_comp

.include core_wires.spice

* control lines through the logic's output cells; vforce holds hold through rforce for the DC
* runs, and rforce is opened for the transient
xtrk track trk vdd 0 sg13g2_buf_2
xtrkb track_b trk vdd 0 sg13g2_inv_2
xrden rd_en rden vdd 0 sg13g2_buf_2
xrdenb rd_en_b rden vdd 0 sg13g2_inv_2
xhen holder_en hen vdd 0 sg13g2_buf_2
xcmpload cmp_n cmp vdd 0 sg13g2_inv_1
vtrk trk 0 dc 0 pwl(0 {vdd} {thold} {vdd} {thold+0.1n} 0)
vrden rden 0 dc {vdd} pwl(0 0 {thold+50n} 0 {thold+50.1n} {vdd})
vhen hen 0 dc {vdd}
vforce force 0 dc 0.5 ac 0
rforce force hold {rforce}

.nodeset v(in)=0.82 v(xfb.filt)=0.97

.control
save v(sh_out) v(cmp) v(vdd) i(vforce) v(rd_en)

* hold-node capacitance at 100 kHz, switch open
op
alter vforce acmag = 1
ac lin 1 100k 100k
let c_hold = -imag(i(vforce)) / (2 * pi * 100e3)
set c_hold = "$&c_hold"
alter vforce acmag = 0

* Steady offset of -10, 0 and +10 mV, sink on the forced hold node: baseline against the
* comparator's trip point, in run-down steps as in bench/pedestal.spice
foreach millivolts -10 0 10
  alterparam offset = {$millivolts}m
  reset
  op
  let baseline = v(sh_out)
  let sink = -i(vforce)
  set baseline = "$&baseline"
  set sink = "$&sink"
  dc vforce 0.25 0.35 0.1m
  let half = v(vdd)[0] / 2
  meas dc trip when v(cmp)=half cross=1
  let pedestal = ($baseline - trip) / ($sink * 25n / $c_hold)
  set pedestal_{$millivolts} = "$&pedestal"
end
let dc_codes_per_mv = ($pedestal_10 - $pedestal_-10) / 20
let dc_codes_10mv = $pedestal_10 - $pedestal_0
echo "dc_codes_per_mv = $&dc_codes_per_mv"
echo "dc_codes_10mv = $&dc_codes_10mv"

* The offset steps in after the hold instant, as a bounce between vssa and vth's return would:
* the baseline held and run down, with 0 and +10 mV
alterparam rforce = 1e15
alterparam tstep = 2.02u
foreach millivolts 0 10
  alterparam offset = {$millivolts}m
  reset
  tran 2n 3.5u 0 5n
  let half = v(vdd)[0] / 2
  meas tran start when v(rd_en)=half rise=1
  meas tran fall when v(cmp)=half fall=1 from=2.05u
  let steps = (fall - start) / 25n
  set steps_{$millivolts} = "$&steps"
end
let step_codes_10mv = $steps_10 - $steps_0
let step_codes_per_mv = step_codes_10mv / 10
echo "step_codes_per_mv = $&step_codes_per_mv"
echo "step_codes_10mv = $&step_codes_10mv"
.endc
.end
