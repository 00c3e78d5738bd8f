achrun recovery: shaper baseline after a 100 fC over-range event, and the CSA after power-up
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
.include charge.spice
.include frontend.spice

.param vdd=1.2 qin=100f tq=2u vstart={vdd} tramp=1n

* full supply from the operating point, or a ramp from 0 for power-up
vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
* The strip's reverse current as a 0.2 nA source: with its diode the power-up run stops on a
* too-small time step between 0.3 and 6 ms at some corners.
xstrip in sig 0 strip_source

.subckt strip_source pad sig back
cdet sig back 10p
ileak back sig dc 0.2n
rstrip sig pad 50
.ends strip_source
xq sig 0 charge_pulse charge={qin} start={tq}

* tracking, sink off
vtrk trk 0 dc {vdd}
vrden rden 0 dc 0
* holder off from the logic's latest accept of the trigger, for its 400 clocks
vhen hen 0 pwl(0 {vdd} {tq+75n} {vdd} {tq+75.1n} 0 {tq+10.075u} 0 {tq+10.0751u} {vdd})

vtq ptq 0 dc {tq}


.nodeset v(in)=0.82 v(xfb.filt)=0.97

.control
save v(sh_out) v(csa_out) v(vref_csa) v(ptq)

* 100 fC from the operating point: the shaper output against its baseline; one step is about
* 2.5 mV, so recovery is the last time that it is a step away
tran 20n 420u 0 200n
let tq = v(ptq)[0]
meas tran base find v(sh_out) at={tq-50n}
let error_mv = (v(sh_out) - base) * 1e3
foreach after 10 20 30 50 100 200 400
  meas tran offset find error_mv at={tq+$after*1e-6-1n}
  echo "shaper_offset_{$after}us_mv = $&offset"
end
let away = abs(error_mv)
meas tran last when away=2.5 cross=LAST
let recovery_us = (last - tq) * 1e6
echo "recovery_us = $&recovery_us"

* power-up: a 10 us supply ramp with no charge. The reset settles the CSA with its sub-nA current
* and the baseline holder then settles the shaper; settling is the last time that the CSA output
* is 1 mV, or the shaper output one step, from its operating point.
set base = "$&base"
let csa_op = v(csa_out)[0]
set csa_op = "$&csa_op"
alterparam qin = 0
alterparam vstart = 0
alterparam tramp = 10u
reset
tran 100n 60m 0 1u
let away = abs(v(csa_out) - $csa_op) * 1e3
meas tran csa_settled when away=1 cross=LAST
let powerup_csa_us = csa_settled * 1e6
echo "powerup_csa_us = $&powerup_csa_us"
let away = abs(v(sh_out) - $base) * 1e3
meas tran sh_settled when away=2.5 cross=LAST
let powerup_shaper_us = sh_settled * 1e6
echo "powerup_shaper_us = $&powerup_shaper_us"
let sh_end_mv = away[length(away) - 1]
echo "shaper_end_mv = $&sh_end_mv"
if sh_end_mv gt 2.5
  echo "Error: the shaper output is still $&sh_end_mv mV from its operating point at the end of the run"
end
.endc
.end
