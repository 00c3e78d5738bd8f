achrun peaking: CSA, feedback and shaper with the hold load, 8 fC on a 10 pF strip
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
.include charge.spice
.include frontend.spice

.param vdd=1.2 qin=8f tq=2u thold=1 trun=1

vdd vdd 0 {vdd}
xstrip in sig 0 strip
xq sig 0 charge_pulse charge={qin} start={tq}

* track falls thold after the charge, and the sink runs the held value down from trun
vtrk trk 0 pwl(0 {vdd} {tq+thold} {vdd} {tq+thold+0.1n} 0)
vrden rden 0 pwl(0 0 {tq+trun} 0 {tq+trun+0.1n} {vdd})
* holder off from the logic's latest accept of the trigger, for its 400 clocks
vhen hen 0 pwl(0 {vdd} {tq+75n} {vdd} {tq+75.1n} 0 {tq+10.075u} 0 {tq+10.0751u} {vdd})

* carry tq and thold into the control section
vtq ptq 0 dc {tq}
vthold pthold 0 dc {thold}

* probe of the shaper's tail device xmt: a copy at the tail's worst bias, for its saturation
* voltage, which the extracted shaper cannot report by device name
xprobe probe_d probe_g probe_s probe_s sg13_lv_pmos w=16u l=2u ng=4 m=1
vprobe_d probe_d 0 dc 0
vprobe_g probe_g 0 dc 0
vprobe_s probe_s 0 dc 0

.nodeset v(in)=0.82 v(xfb.filt)=0.97

.control
save v(hold) v(csa_out) v(ptq) v(pthold) v(sh_out) @d.xstrip.dleak[id]

* CSA baseline with and without the strip current
op
let strip_current_na = -@d.xstrip.dleak[id] * 1e9
echo "strip_current_na = $&strip_current_na"
let csa_leak = v(csa_out)
set csa_leak = "$&csa_leak"
altermod dstrip is=1e-21
op
let csa_shift_mv = ($csa_leak - v(csa_out)) * 1e3
echo "csa_shift_mv = $&csa_shift_mv"
altermod dstrip is=0.2n

* 8 fC while tracking: peak time, and the reset decay of the CSA
tran 5n 60u 0 50n
let tq = v(ptq)[0]
meas tran base find v(hold) at={tq-50n}
meas tran peak max v(hold) from={tq} to={tq+3u}
let dhold = deriv(v(hold))
meas tran tpk when dhold=0 fall=1 from={tq+0.3u}
let tpeak_us = (tpk - tq) * 1e6
echo "tpeak_us = $&tpeak_us"
let peak_8fc_mv = (peak - base) * 1e3
echo "peak_8fc_mv = $&peak_8fc_mv"
set base = "$&base"
set peak = "$&peak"
meas tran csa_base find v(csa_out) at={tq-50n}
meas tran csa_top max v(csa_out) from={tq} to={tq+3u}
let hi = csa_base + 0.8 * (csa_top - csa_base)
let lo = csa_base + 0.3 * (csa_top - csa_base)
meas tran t_hi when v(csa_out)=hi fall=1 from={tq+0.2u}
meas tran t_lo when v(csa_out)=lo fall=1 from={tq+0.2u}
let tau_f_us = (t_lo - t_hi) / ln(0.8/0.3) * 1e6
echo "tau_f_us = $&tau_f_us"

* 8 fC held at the logic's hold instant, 39.5 clocks after the trigger on average, then run
* down: the held value, and the step I_rd T_clk / C_hold from the run-down slope
alterparam thold = 0.9875u
alterparam trun = 1.0375u
reset
tran 5n 4.4u 0 20n
let tq = v(ptq)[0]
let th = v(pthold)[0]
meas tran held find v(hold) at={tq+th+30n}
meas tran run_a find v(hold) at={tq+th+0.3u}
meas tran run_b find v(hold) at={tq+th+1.3u}
let lsb_mv = (run_a - run_b) / 1u * 25n * 1e3
let held_vs_peak_pct = (held - $peak) / ($peak - $base) * 100
echo "held_vs_peak_pct = $&held_vs_peak_pct"
echo "lsb_mv = $&lsb_mv"
set held_8fc = "$&held"
set lsb_mv = "$&lsb_mv"

* 0 fC held, for the line from 0 to 16 fC
alterparam qin = 0
alterparam trun = 1
reset
tran 5n 3.1u 0 20n
let tq = v(ptq)[0]
let th = v(pthold)[0]
meas tran held find v(hold) at={tq+th+30n}
set held_0fc = "$&held"

* 16 fC held: linearity of the held amplitude
alterparam qin = 16f
reset
tran 5n 3.1u 0 20n
let tq = v(ptq)[0]
let th = v(pthold)[0]
meas tran held find v(hold) at={tq+th+30n}
let held_8fc_dev_lsb = ($held_8fc - ($held_0fc + held) / 2) * 1e3 / $lsb_mv
let held_16fc_mv = (held - $held_0fc) * 1e3
echo "held_16fc_mv = $&held_16fc_mv"
echo "held_8fc_dev_lsb = $&held_8fc_dev_lsb"

* 16 fC while tracking: headroom of the shaper pair's tail at the top of the pulse, and the
* quiet of vref_sh
alterparam thold = 1
reset
save v(ptq) v(vref_sh) v(vdd) v(xshp.ts) v(xshp.vbp)
tran 5n 6u 0 20n
let tq = v(ptq)[0]

* vref_sh is the holder's reference and has 50 kohm behind it, so the shaper must draw no signal
* current from it while the pulse forms; the first 300 ns hold only the charge's fast edge
meas tran ref_before find v(vref_sh) at={tq-50n}
let ref_move = abs(v(vref_sh) - ref_before)
meas tran ref_worst max ref_move from={tq+0.3u} to={tq+4u}
meas tran ref_edge max ref_move from={tq} to={tq+0.3u}
let vref_sh_swing_mv = ref_worst * 1e3
let vref_sh_edge_mv = ref_edge * 1e3
echo "vref_sh_swing_mv = $&vref_sh_swing_mv"
echo "vref_sh_edge_mv = $&vref_sh_edge_mv"

meas tran tail_top max v(xshp.ts) from={tq} to={tq+4u}
let supply = v(vdd)[0]
let bias = v(xshp.vbp)[0]
let tail_vsd_mv = (supply - tail_top) * 1e3
set tail_vsd_mv = "$&tail_vsd_mv"
alter vprobe_s dc = supply
alter vprobe_g dc = bias
alter vprobe_d dc = tail_top
op
let shaper_tail_margin_mv = $tail_vsd_mv - @n.xprobe.nsg13_lv_pmos[vdss] * 1e3
echo "shaper_tail_margin_mv = $&shaper_tail_margin_mv"
.endc
.end
