trim level shifter delay, static current and power-up
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sentrode_trim_levelshift.spice
.param vddh=3.3 vdd=1.2
.temp 27
.options method=gear reltol=1e-4

* supplies: VDDH first, VDD later, VDD lost at 11 us
VH VDDH 0 pwl(0 0 2u {vddh})
VL VDD 0 pwl(0 0 3u 0 4u {vdd} 11u {vdd} 11.5u 0)
VS VSS 0 0

* IN from a VDD gate through 1 kOhm
VI IN_SOURCE 0 pwl(0 0 6u 0 6.01u {vdd} 7u {vdd} 7.01u 0 8u 0 8.01u {vdd} 11u {vdd} 11.5u 0)
RI IN_SOURCE IN 1k

* the shifter's own VDDH current through VLS
VLS VDDH VDDH_SHIFTER 0
X1 IN OUT OUT_N VDD VDDH_SHIFTER VSS sentrode_trim_levelshift

* next stage on each output: a leg's switch to the DAC side and its dump to VDDH
XSO LEG_OUT OUT SIDE 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XDO LEG_OUT OUT VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
RLO LEG_OUT 0 10meg
XSN LEG_OUT_N OUT_N SIDE 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XDN LEG_OUT_N OUT_N VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
RLN LEG_OUT_N 0 10meg
VSD SIDE 0 0.9
XCO OUT VSS cparasitic C=10f
XCN OUT_N VSS cparasitic C=10f

.save v(IN) v(OUT) v(OUT_N) v(VDD) i(VLS) i(VL) i(VI)
.tran 1n 13.5u

.meas tran t_rise_s trig v(IN) val={vdd/2} td=5u rise=1 targ v(OUT) val={vddh/2} td=5u rise=1
.meas tran t_fall_s trig v(IN) val={vdd/2} td=5u fall=1 targ v(OUT) val={vddh/2} td=5u fall=1
.meas tran out_low_v find v(OUT) at=7.9u
.meas tran out_n_high_v find v(OUT_N) at=7.9u
.meas tran out_high_v find v(OUT) at=10.9u
.meas tran out_n_low_v find v(OUT_N) at=10.9u
.meas tran i_vddh_low_a avg i(VLS) from=7.5u to=7.95u
.meas tran i_vddh_high_a avg i(VLS) from=10.5u to=10.95u
.meas tran i_in_low_a avg i(VI) from=7.5u to=7.95u
.meas tran i_in_high_a avg i(VI) from=10.5u to=10.95u
.meas tran vdd_lost_supply_a avg i(VLS) from=12.5u to=13.5u
.meas tran out_min_v min v(OUT) from=5u to=11u
.meas tran out_n_min_v min v(OUT_N) from=5u to=11u
.meas tran out_max_v max v(OUT) from=5u to=11u
.meas tran out_n_max_v max v(OUT_N) from=5u to=11u
.meas tran t_rise_ns param='t_rise_s*1e9'
.meas tran t_fall_ns param='t_fall_s*1e9'
.meas tran swing_pct param='100*min(min(out_n_high_v, out_high_v)/vddh, 1-max(out_low_v, out_n_low_v)/vddh)'
.meas tran i_static_na param='1e9*max(max(abs(i_vddh_low_a), abs(i_vddh_high_a)), max(abs(i_in_low_a), abs(i_in_high_a)))'
.meas tran i_vdd_lost_na param='1e9*abs(vdd_lost_supply_a)'
.meas tran below_vss_v param='-min(out_min_v, out_n_min_v)'
.meas tran above_vddh_v param='max(out_max_v, out_n_max_v)-vddh'

.end
