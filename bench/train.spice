achrun train: 41 events of 16 fC at the minimum spacing, the last against the first, front end alone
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

.param vdd=1.2 qin=16f tq=2u spacing=20u events=41
.param tlast={tq+(events-1)*spacing}

vdd vdd 0 {vdd}
xstrip in sig 0 strip
xq sig 0 charge_pulse charge={qin} start={tq} period={spacing}

* Time points at the first and the last hold instant, where the transient's own steps may be long.
vmark mark 0 pwl(0 0 {tq+0.9875u} 0 {tq+0.9875u+1n} 0 {tlast+0.9875u} 0 {tlast+0.9875u+1n} 0)

* Track until the last event has decayed, then hold and run down for 0.4 us, which gives this
* sample's step.
vtrk trk 0 pwl(0 {vdd} {tlast+10.5u} {vdd} {tlast+10.5u+0.1n} 0)
vrden rden 0 pwl(0 0 {tlast+10.55u} 0 {tlast+10.55u+0.1n} {vdd})

* holder off from the logic's latest accept of each trigger, for its 400 clocks
vhen hen 0 pulse({vdd} 0 {tq+75n} 0.1n 0.1n 10u {spacing})

* carry tq and the last event's time into the control section
vtq ptq 0 dc {tq}
vtlast ptlast 0 dc {tlast}

.nodeset v(in)=0.82 v(xfb.filt)=0.97

.control
save v(sh_out) v(csa_out) v(hold) v(ptq) v(ptlast)

* A step limit of 100 ns, with time points forced at the hold instants, gave train_tail_lsb within
* 0.001 LSB of a 20 ns limit at tt, in a third of the time. A looser tolerance took longer.
tran 5n 813.2u 0 100n
let tq = v(ptq)[0]
let tlast = v(ptlast)[0]

* step from the run-down slope, I_rd T_clk / C_hold
meas tran run_a find v(hold) at={tlast+10.65u}
meas tran run_b find v(hold) at={tlast+11.05u}
let lsb_mv = (run_a - run_b) / 0.4u * 25n * 1e3
echo "lsb_mv = $&lsb_mv"

* the last event against the first, at their hold instants
meas tran first find v(sh_out) at={tq+0.9875u}
meas tran last find v(sh_out) at={tlast+0.9875u}
let train_tail_lsb = (last - first) * 1e3 / lsb_mv
echo "train_tail_lsb = $&train_tail_lsb"

* baselines before the first and the last event
meas tran sh_before_first find v(sh_out) at={tq-10n}
meas tran sh_before_last find v(sh_out) at={tlast-10n}
let sh_shift_mv = (sh_before_last - sh_before_first) * 1e3
echo "sh_shift_mv = $&sh_shift_mv"
meas tran csa_before_first find v(csa_out) at={tq-10n}
meas tran csa_before_last find v(csa_out) at={tlast-10n}
let csa_baseline_shift_mv = (csa_before_last - csa_before_first) * 1e3
echo "csa_baseline_shift_mv = $&csa_baseline_shift_mv"
.endc
.end
