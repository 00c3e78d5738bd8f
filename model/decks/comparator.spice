achrun model: comparator trip point against its threshold, DC
.include @HEADER@
.include @NETLIST@
.include @STDCELL@

vdd vdd 0 {vdd}

iref vdd irefs dc 1u
rirefp irefs 0 100meg
rirefs irefs iref 1k
vvth vths 0 dc 0.3
rvth vths vth 1k

xbias vdd 0 ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias
xref vdd 0 iref vth vref_sh vbn_rd vbc_rd achrun_ref
xcmp vdd 0 hold vth cmp ib_cmp achrun_comp
xcmpload cmp_n cmp vdd 0 sg13g2_inv_1

* the hold node through the switch's on resistance
vhold hold_src 0 dc 0.3
rhold hold_src hold 3k

.control
set wr_singlescale
set wr_vecnames
save v(cmp) v(vth) v(hold)
dc vhold 0.28 0.32 0.0001
wrdata trip.data v(cmp) v(vth)
.endc
.end
