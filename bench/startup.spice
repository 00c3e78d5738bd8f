achrun bias start-up after a supply ramp

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/achrun_bias.spice
.option method=gear reltol=1e-4

.param vdd=1.2
.param tramp=1e-6

* supply ramp
* The operating point takes the dc value and the uic transient the ramp. vramp only carries
* tramp into the control section.
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
vramp ramp 0 {tramp}

xdut vdd 0 ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias

* stand-in loads
vcsa ib_csa load_csa 0
vfb ib_fb load_fb 0
vshp ib_shp load_shp 0
vcmp ib_cmp load_cmp 0
xload_csa load_csa load_csa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fb load_fb load_fb 0 0 sg13_lv_nmos w=0.5u l=20u ng=1 m=1
xload_shp load_shp load_shp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_cmp load_cmp load_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_vref vref_csa 0 cap_cmim w=26u l=26u

.control
save i(vcsa) i(vfb) i(vshp) i(vcmp) v(vref_csa) i(vsupply) v(ramp)
save @n.xdut.xn5.nsg13_lv_nmos[ids] @n.xdut.xp11.nsg13_lv_pmos[ids]

* operating point
op
let ib_csa_ua = i(vcsa) * 1e6
let ib_fb_na = i(vfb) * 1e9
let ib_shp_ua = i(vshp) * 1e6
let ib_cmp_ua = i(vcmp) * 1e6
let vref_csa_v = v(vref_csa)
let idd_ua = -i(vsupply) * 1e6
echo "ib_csa_ua = $&ib_csa_ua"
echo "ib_fb_na = $&ib_fb_na"
echo "ib_shp_ua = $&ib_shp_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "vref_csa_v = $&vref_csa_v"
echo "idd_ua = $&idd_ua"
let csa_op = i(vcsa)
let fb_op = i(vfb)
let shp_op = i(vshp)
let cmp_op = i(vcmp)
let vref_op = v(vref_csa)
set csa_op = "$&csa_op"
set fb_op = "$&fb_op"
set shp_op = "$&shp_op"
set cmp_op = "$&cmp_op"
set vref_op = "$&vref_op"
let ramp_end = v(ramp)
set ramp_end = "$&ramp_end"
let tstop = ramp_end + 60e-6
let tmax = 0.1e-6
if ramp_end lt 10e-6
  let tmax = 20e-9
end

* ramp from zero
tran $&tmax $&tstop 0 $&tmax uic

* last time any output is 2% off its operating point
let late = abs(i(vcsa) - $csa_op) / $csa_op gt 0.02
let late = late + (abs(i(vfb) - $fb_op) / $fb_op gt 0.02)
let late = late + (abs(i(vshp) - $shp_op) / $shp_op gt 0.02)
let late = late + (abs(i(vcmp) - $cmp_op) / $cmp_op gt 0.02)
let late = late + (abs(v(vref_csa) - $vref_op) / $vref_op gt 0.02)
let last_late = vecmax(time * (late gt 0))
let start_us = (last_late - $ramp_end) * 1e6
if start_us lt 0
  let start_us = 0
end
echo "start_us = $&start_us"

* start-up branch after start
let inject = @n.xdut.xn5.nsg13_lv_nmos[ids]
let pullup = @n.xdut.xp11.nsg13_lv_pmos[ids]
let npoints = length(time)
let start_inject_na = inject[npoints - 1] * 1e9
let start_pullup_na = abs(pullup[npoints - 1]) * 1e9
echo "start_inject_na = $&start_inject_na"
echo "start_pullup_na = $&start_pullup_na"
.endc

.end
