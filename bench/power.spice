achrun power: whole channel over a 16 fC conversion cycle, control logic as kit transistors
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
.include ../cells/achrun_channel.spice
.include ../build/ctrl/achrun_ctrl.spice
.include strip.spice
.include channel.spice

.param vdd=1.2 qin=16f tq=0.61u

* The logic at transistor level makes this the slowest deck; a looser relative tolerance keeps it
* under ten minutes, and an average supply current needs no more. The step is held to 1 ns,
* because with 5 ns and this tolerance ngspice stalls on the clock edges.
.option reltol=1e-3

.control
save v(done) v(vdda) v(vddd) v(ptq) i(vdda) i(vddd)
tran 1n 7.3u 0 1n
let tq = v(ptq)[0]
let half = v(vdda)[0] / 2
meas tran t_done when v(done)=half rise=1
let t_end = t_done + 100n
let p_analog = -v(vdda) * i(vdda)
let p_logic = -v(vddd) * i(vddd)
meas tran p_analog_avg avg p_analog from={tq} to={t_end}
meas tran p_logic_avg avg p_logic from={tq} to={t_end}
let p_analog_uw = p_analog_avg * 1e6
let p_logic_uw = p_logic_avg * 1e6
let p_uw = p_analog_uw + p_logic_uw
let cycle_us = (t_end - tq) * 1e6
echo "cycle_us = $&cycle_us"
echo "p_analog_uw = $&p_analog_uw"
echo "p_logic_uw = $&p_logic_uw"
echo "p_uw = $&p_uw"
.endc
.end
