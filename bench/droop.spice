achrun droop: hold-node droop, hold current and switch on-resistance

.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies and references
vdda vdd 0 {vdd}
vsink_gnd sink_gnd 0 0
iiref vdd iref dc 1u
vvth vth_src 0 0.3
rvth vth_src vth 1k

* bias block with the other blocks' input diodes as loads
xbias vdd 0 ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias
xload_csa ib_csa ib_csa 0 0 sg13_lv_nmos w=2u l=2u
xload_fb ib_fb ib_fb 0 0 sg13_lv_nmos w=4u l=4u
xload_shp ib_shp ib_shp 0 0 sg13_lv_nmos w=2u l=2u

* shaper output stand-in, 1 kohm source
* The input rises to each held level during track and falls back to the baseline once the
* switch is open, which leaves the largest voltage across it.
vshaper shaper 0 pwl(
+ 0 0.35 0.2u 0.35 0.4u 0.80 1.1u 0.80 1.4u 0.35
+ 5.2u 0.35 5.4u 0.35 6.1u 0.35 6.4u 0.35
+ 13.2u 0.35 13.4u 0.50 14.1u 0.50 14.4u 0.35
+ 21.2u 0.35 21.4u 0.65 22.1u 0.65 22.4u 0.35
+ 29.2u 0.35 29.4u 0.85 30.1u 0.85 30.4u 0.35)
rshaper shaper sh_in 1k

* control, through kit cells as in the logic
vtrack track_ctl 0 pwl(
+ 0 {vdd} 1.0u {vdd} 1.001u 0 4.5u 0 4.501u {vdd}
+ 6.0u {vdd} 6.001u 0 12.6u 0 12.601u {vdd}
+ 14.0u {vdd} 14.001u 0 20.6u 0 20.601u {vdd}
+ 22.0u {vdd} 22.001u 0 28.6u 0 28.601u {vdd}
+ 30.0u {vdd} 30.001u 0 36.6u 0 36.601u {vdd})
vrun rd_ctl 0 pwl(0 0 1.1u 0 1.101u {vdd} 4.1u {vdd} 4.101u 0)
xtrack_buf track track_ctl vdd 0 sg13g2_buf_2
xtrack_inv track_b track_ctl vdd 0 sg13g2_inv_2
xrun_buf rd_en rd_ctl vdd 0 sg13g2_buf_2
xrun_inv rd_en_b rd_ctl vdd 0 sg13g2_inv_2

* hold node and its neighbours
xref vdd 0 iref vth vref_sh vbn_rd vbc_rd achrun_ref
xsh vdd 0 sh_in hold track track_b achrun_sh
xrundown vdd sink_gnd hold rd_en rd_en_b vbn_rd vbc_rd achrun_rundown
xcomp vdd 0 hold vth cmp ib_cmp achrun_comp
xsync cmp_q clk_off cmp vdd vdd 0 sg13g2_dfrbpq_1
vclk clk_off 0 0

* switch on-resistance, a second switch held in track
vron ron_in 0 0.5
vron_step ron_in ron_hold 1m
xron_buf ron_track vdd vdd 0 sg13g2_buf_2
xron_inv ron_track_b vdd vdd 0 sg13g2_inv_2
xron vdd 0 ron_in ron_hold ron_track ron_track_b achrun_sh

.control
save v(hold) v(rd_en) i(vsink_gnd) i(vron_step)
* switch on-resistance from 0.3 to 0.85 V
dc vron 0.3 0.85 0.005
let ron = 1m / abs(i(vron_step))
meas dc ron_max max ron
set ron_ohm = $&ron_max

op
tran 5n 36.7u 0 20n

* run-down slope and LSB
meas tran hold_a find v(hold) at=1.5u
meas tran hold_b find v(hold) at=3.5u
meas tran i_sink avg i(vsink_gnd) from=1.5u to=3.5u
let slope = (hold_a - hold_b) / 2u
let lsb_mv = slope * 25n * 1e3
let c_hold_pf = i_sink / slope * 1e12

* step on hold when the sink is switched onto it, against the slope drawn back to the edge
meas tran run_edge when v(rd_en)=0.5 rise=1
meas tran hold_pre find v(hold) at=1.09u
let steer_kick_mv = (hold_a + slope * (1.5u - run_edge) - hold_pre) * 1e3

* droop at four held levels over 6.4 us
meas tran v0_035 find v(hold) at=6.05u
meas tran hi_035 max v(hold) from=6.05u to=12.45u
meas tran lo_035 min v(hold) from=6.05u to=12.45u
meas tran end_035 find v(hold) at=12.45u
meas tran v0_050 find v(hold) at=14.05u
meas tran hi_050 max v(hold) from=14.05u to=20.45u
meas tran lo_050 min v(hold) from=14.05u to=20.45u
meas tran v0_065 find v(hold) at=22.05u
meas tran hi_065 max v(hold) from=22.05u to=28.45u
meas tran lo_065 min v(hold) from=22.05u to=28.45u
meas tran v0_085 find v(hold) at=30.05u
meas tran hi_085 max v(hold) from=30.05u to=36.45u
meas tran lo_085 min v(hold) from=30.05u to=36.45u

let d035 = max(hi_035 - v0_035, v0_035 - lo_035)
let d050 = max(hi_050 - v0_050, v0_050 - lo_050)
let d065 = max(hi_065 - v0_065, v0_065 - lo_065)
let d085 = max(hi_085 - v0_085, v0_085 - lo_085)
let droop_mv = max(max(d035, d050), max(d065, d085)) * 1e3
let droop_lsb = droop_mv / lsb_mv
let hold_current_low_pa = (end_035 - v0_035) / 6.4u * c_hold_pf

* pedestal step from opening the switch
let inject_035_mv = (v0_035 - 0.35) * 1e3
let inject_050_mv = (v0_050 - 0.50) * 1e3
let inject_065_mv = (v0_065 - 0.65) * 1e3
let inject_085_mv = (v0_085 - 0.85) * 1e3

let ron_tau_ns = $ron_ohm * c_hold_pf * 1e-3
let ron_max_kohm = $ron_ohm / 1e3

echo "droop_lsb = $&droop_lsb"
echo "droop_mv = $&droop_mv"
echo "lsb_mv = $&lsb_mv"
echo "hold_current_low_pa = $&hold_current_low_pa"
echo "c_hold_pf = $&c_hold_pf"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_tau_ns = $&ron_tau_ns"
echo "steer_kick_mv = $&steer_kick_mv"
echo "inject_035_mv = $&inject_035_mv"
echo "inject_050_mv = $&inject_050_mv"
echo "inject_065_mv = $&inject_065_mv"
echo "inject_085_mv = $&inject_085_mv"
.endc

.end
