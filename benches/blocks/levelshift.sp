levelshift delay, power-up and enable force
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sentrode_levelshift.spice
.param vddh=3.3 vdd=1.2
.temp 27
.options method=gear reltol=1e-4

* supplies: VDDH first, VDD later, VDD lost at 11 us
VH VDDH 0 pwl(0 0 2u {vddh})
VL VDD 0 pwl(0 0 3u 0 4u {vdd} 11u {vdd} 11.5u 0)
VS VSS 0 0

* IN from a VDD gate, ENH from a VDDH gate, 1 kOhm each
VI IN_SOURCE 0 pwl(0 0 6u 0 6.01u {vdd} 7u {vdd} 7.01u 0 8u 0 8.01u {vdd} 11u {vdd} 11.5u 0)
RI IN_SOURCE IN 1k
VE ENH_SOURCE 0 pwl(0 0 5u 0 5.01u {vddh} 9u {vddh} 9.01u 0 10u 0 10.01u {vddh} 12.5u {vddh} 12.51u 0)
RE ENH_SOURCE ENH 1k

X1 IN ENH OUT OUT_N VDD VDDH VSS sentrode_levelshift

* next stage on each output
XPO LOAD_OUT OUT VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XNO LOAD_OUT OUT VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XPN LOAD_OUT_N OUT_N VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XNN LOAD_OUT_N OUT_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XCO OUT VSS cparasitic C=20f
XCN OUT_N VSS cparasitic C=20f

.save v(IN) v(ENH) v(OUT) v(OUT_N) i(VH) i(VL)
.tran 1n 13.5u

.meas tran powerup_max_v max v(OUT) from=0 to=5u
.meas tran powerup_out_n_min_v min v(OUT_N) from=2.5u to=5u
.meas tran t_rise_s trig v(IN) val={vdd/2} rise=1 targ v(OUT) val={vddh/2} rise=1
.meas tran t_fall_s trig v(IN) val={vdd/2} fall=1 targ v(OUT) val={vddh/2} fall=1
.meas tran t_force_s trig v(ENH) val={vddh/2} fall=1 targ v(OUT) val={vddh/2} fall=2
.meas tran out_forced_v find v(OUT) at=9.9u
.meas tran out_n_forced_v find v(OUT_N) at=9.9u
.meas tran out_vdd_lost_v find v(OUT) at=12.4u
.meas tran out_vdd_lost_forced_v find v(OUT) at=13.4u
.meas tran i_vddh_low_a avg i(VH) from=7.5u to=7.95u
.meas tran i_vddh_high_a avg i(VH) from=8.5u to=8.95u
.meas tran t_rise_ns param='t_rise_s*1e9'
.meas tran t_fall_ns param='t_fall_s*1e9'
.meas tran t_force_ns param='t_force_s*1e9'
.meas tran i_static_ua param='1e6*max(abs(i_vddh_low_a), abs(i_vddh_high_a))'

.end
