achrun overrange_recovery: the shaper output at later hold instants after a 100 fC event, front end alone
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

.param vdd=1.2 qin=100f tq=2u

vdd vdd 0 {vdd}
xstrip in sig 0 strip
xq sig 0 charge_pulse charge={qin} start={tq}

* Track through the recovery. After the last hold instant the baseline is held and run down for
* 0.4 us, which gives this sample's step.
vtrk trk 0 pwl(0 {vdd} {tq+41.1u} {vdd} {tq+41.1u+0.1n} 0)
vrden rden 0 pwl(0 0 {tq+41.15u} 0 {tq+41.15u+0.1n} {vdd})
* holder off from the logic's latest accept of the trigger, for its 400 clocks
vhen hen 0 pwl(0 {vdd} {tq+75n} {vdd} {tq+75.1n} 0 {tq+10.075u} 0 {tq+10.0751u} {vdd})

* carry tq into the control section
vtq ptq 0 dc {tq}

.nodeset v(in)=0.82 v(xfb.filt)=0.97

.control
save v(sh_out) v(csa_out) v(hold) v(ptq)
tran 5n 43.7u 0 20n
let tq = v(ptq)[0]

* step from the run-down slope, I_rd T_clk / C_hold
meas tran run_a find v(hold) at={tq+41.25u}
meas tran run_b find v(hold) at={tq+41.65u}
let lsb_mv = (run_a - run_b) / 0.4u * 25n * 1e3
echo "lsb_mv = $&lsb_mv"

* offsets at the hold instants of later events, 39.5 clocks after each trigger
meas tran base find v(sh_out) at={tq-10n}
foreach after 10 20 30 40
  meas tran level find v(sh_out) at={tq+$after*1e-6+0.9875u}
  let offset_mv = (level - base) * 1e3
  echo "offset_{$after}us_mv = $&offset_mv"
end
meas tran at_20us find v(sh_out) at={tq+20.9875u}
let overrange_20us_lsb = (at_20us - base) * 1e3 / lsb_mv
echo "overrange_20us_lsb = $&overrange_20us_lsb"

* the CSA still ramping back, against its own baseline
meas tran csa_base find v(csa_out) at={tq-10n}
meas tran csa_20us find v(csa_out) at={tq+20.9875u}
let csa_20us_mv = (csa_20us - csa_base) * 1e3
echo "csa_20us_mv = $&csa_20us_mv"
.endc
.end
