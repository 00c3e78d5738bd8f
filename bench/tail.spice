achrun tail: a 16 fC event's tail at the hold instants of events 10 us and 20 us later, front end alone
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

.param vdd=1.2 qin=16f tq=2u

vdd vdd 0 {vdd}
xstrip in sig 0 strip
xq sig 0 charge_pulse charge={qin} start={tq}

* Track through the tail; after the later hold instant the baseline is held and run down for
* 0.4 us, which gives this sample's step.
vtrk trk 0 pwl(0 {vdd} {tq+21.1u} {vdd} {tq+21.1u+0.1n} 0)
vrden rden 0 pwl(0 0 {tq+21.15u} 0 {tq+21.15u+0.1n} {vdd})
* holder off from the logic's latest accept of the trigger, for its 400 clocks
vhen hen 0 pwl(0 {vdd} {tq+75n} {vdd} {tq+75.1n} 0 {tq+10.075u} 0 {tq+10.0751u} {vdd})

* carry tq into the control section
vtq ptq 0 dc {tq}

.nodeset v(in)=0.82 v(xfb.filt)=0.97

.control
save v(sh_out) v(hold) v(ptq)
tran 5n 23.7u 0 20n
let tq = v(ptq)[0]

* step from the run-down slope, I_rd T_clk / C_hold
meas tran run_a find v(hold) at={tq+21.25u}
meas tran run_b find v(hold) at={tq+21.65u}
let lsb_mv = (run_a - run_b) / 0.4u * 25n * 1e3
echo "lsb_mv = $&lsb_mv"

* the tail at the logic's hold instant, 39.5 clocks after each later trigger
meas tran base find v(sh_out) at={tq-10n}
meas tran at_10us find v(sh_out) at={tq+10.9875u}
meas tran at_20us find v(sh_out) at={tq+20.9875u}
let tail_10us_lsb = (at_10us - base) * 1e3 / lsb_mv
let tail_20us_lsb = (at_20us - base) * 1e3 / lsb_mv
echo "tail_10us_lsb = $&tail_10us_lsb"
echo "tail_20us_lsb = $&tail_20us_lsb"
.endc
.end
