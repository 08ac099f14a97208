hbridge sequence, switch resistance, interlocks and power loss
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sentrode_hbridge.spice
.param vddh=3.3 vdd=1.2
.temp 27
* sub-nA currents in the detector and in a slowly flipping shifter need a tighter abstol
.options method=gear reltol=1e-4 abstol=1e-14

* VDDH up with VDD absent, then VDD up, then VDD lost mid-cathodic at 110 us
VH VDDH 0 pwl(0 0 10u {vddh})
VL VDD 0 pwl(0 0 15u 0 25u {vdd} 110u {vdd} 111u 0)
VS VSS 0 0

* enable from the bias cell's shifter, up once VDD is, and dropped mid-cathodic for X2
VENH ENH_SOURCE 0 pwl(0 0 26u 0 26.01u {vddh})
RENH ENH_SOURCE ENH 1k
VENHDROP ENH_DROP_SOURCE 0 pwl(0 0 26u 0 26.01u {vddh} 50u {vddh} 50.01u 0)
RENHDROP ENH_DROP_SOURCE ENH_DROP 1k

* sequencer outputs on VDD, 1 us cycles
VCATH CATH_SOURCE 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0 102u 0 102.01u {vdd} 110u {vdd} 111u 0)
VANOD ANOD_SOURCE 0 pwl(0 0 66u 0 66.01u {vdd} 86u {vdd} 86.01u 0)
VDUMP DUMP_SOURCE 0 pwl(0 0 32u 0 32.01u {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd} 66u {vdd} 66.01u 0
+ 86u 0 86.01u {vdd} 87u {vdd} 87.01u 0 100u 0 100.01u {vdd} 102u {vdd} 102.01u 0)
VSHORT SHORT_SOURCE 0 pwl(0 0 15u 0 25u {vdd} 39u {vdd} 39.01u 0 87u 0 87.01u {vdd} 101u {vdd} 101.01u 0)
RCATH CATH_SOURCE CATH 1k
RANOD ANOD_SOURCE ANOD 1k
RDUMP DUMP_SOURCE DUMP 1k
RSHORT SHORT_SOURCE SHORT 1k

VMAIN VDDH VDDH_MAIN 0
X1 SINK E_ACT E_RET CATH ANOD DUMP SHORT ENH PWR_OK SINK_IDLE VDD VDDH_MAIN VSS sentrode_hbridge
RELECTRODE E_ACT ELECTRODE 2k
CELECTRODE ELECTRODE E_RET 100n
XPWR PWR_OK VSS cparasitic C=50f
XIDLE SINK_IDLE VSS cparasitic C=40f
XIDLESWITCH VSS SINK_IDLE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1

* sink stand-in, 1 mA mirror with the sink's drain capacitance
IREF 0 REF_N 1m
XREFN REF_N REF_N VSS VSS sg13_hv_nmos w=100u l=1u ng=10 m=1
XSINK SINK_METER REF_N VSS VSS sg13_hv_nmos w=100u l=1u ng=10 m=1
VSINK SINK SINK_METER 0
XSINKCAP SINK VSS cparasitic C=300f

* EN dropped in the cathodic phase, the same commands and load
X2 SINK2 ACT2 RET2 CATH ANOD DUMP SHORT ENH_DROP PWR_OK2 IDLE2 VDD VDDH VSS sentrode_hbridge
RELECTRODE2 ACT2 ELECTRODE2 2k
CELECTRODE2 ELECTRODE2 RET2 100n
IREF2 0 REF2_N 1m
XREFN2 REF2_N REF2_N VSS VSS sg13_hv_nmos w=100u l=1u ng=10 m=1
XSINK2 SINK2 REF2_N VSS VSS sg13_hv_nmos w=100u l=1u ng=10 m=1
XSINKCAP2 SINK2 VSS cparasitic C=300f

* switch resistance near 1 mA with SINK held at 0.35 V, cathodic to 55 us, then anodic
VCATHS CATH_STATIC_SOURCE 0 pwl(0 0 15u 0 25u {vdd} 55u {vdd} 55.01u 0)
VANODS ANOD_STATIC_SOURCE 0 pwl(0 0 60u 0 60.01u {vdd} 110u {vdd} 111u 0)
RCATHS CATH_STATIC_SOURCE CATH_STATIC 1k
RANODS ANOD_STATIC_SOURCE ANOD_STATIC 1k
ROFF OFF 0 1k
VSINKS SINK_STATIC 0 0.35
XS SINK_STATIC ACT_S RET_S CATH_STATIC ANOD_STATIC OFF OFF ENH PWR_OK_S IDLE_S VDD VDDH VSS sentrode_hbridge
RLOAD RET_S LOAD_METER {(vddh-0.45)/1m}
VLOAD LOAD_METER ACT_S 0

.save v(VDDH) v(VDD) v(SINK) v(E_ACT) v(E_RET) v(PWR_OK) i(VSINK) i(VMAIN)
.save v(x1.gate_high_act) v(x1.gate_high_ret) v(x1.gate_low_act) v(x1.gate_low_ret) v(x1.gate_dump)
.save v(x1.gate_short_act) v(x1.gate_short_ret)
.save v(xs.gate_high_act) v(xs.gate_high_ret) v(xs.gate_short_act) v(xs.gate_short_ret)
.save v(xs.gate_low_act) v(xs.gate_low_ret) v(ACT_S) v(RET_S) i(VLOAD)
.save v(ENH_DROP) v(ACT2) v(RET2) i(VSINK) v(SINK_IDLE) v(x2.gate_high_ret) v(x2.gate_low_act) v(x2.gate_dump)
.save v(x2.gate_short_act) v(x2.gate_short_ret) v(SINK2)
.include ../../build/save/hbridge.inc
.tran 10n 125u

.meas tran v_cath_act find v(ACT_S) at=50u
.meas tran v_cath_ret find v(RET_S) at=50u
.meas tran i_cath find i(VLOAD) at=50u
.meas tran v_anod_act find v(ACT_S) at=95u
.meas tran v_anod_ret find v(RET_S) at=95u
.meas tran i_anod find i(VLOAD) at=95u
.meas tran r_low_act param='(v_cath_act-0.35)/i_cath'
.meas tran r_high_ret param='(vddh-v_cath_ret)/i_cath'
.meas tran r_low_ret param='-(v_anod_ret-0.35)/i_anod'
.meas tran r_high_act param='-(vddh-v_anod_act)/i_anod'
.meas tran r_on_high_ohm param='max(r_high_act, r_high_ret)'
.meas tran r_on_low_ohm param='max(r_low_act, r_low_ret)'

.meas tran i_cathodic avg i(VSINK) from=50u to=59u
.meas tran i_cathodic_ma param='i_cathodic*1e3'
.meas tran i_sink_min min i(VSINK) from=33u to=86.9u
.meas tran i_sink_min_ma param='i_sink_min*1e3'
.meas tran sink_min_v min v(SINK) from=33u to=86.9u
.meas tran sink_max_v max v(SINK) from=33u to=86.9u
.meas tran e_act_max_v max v(E_ACT) from=0 to=125u
.meas tran e_ret_max_v max v(E_RET) from=0 to=125u
.meas tran e_act_min_v min v(E_ACT) from=0 to=125u
.meas tran e_ret_min_v min v(E_RET) from=0 to=125u

.meas tran i_dump_idle avg i(VSINK) from=92u to=99.9u
.meas tran i_vddh_idle avg i(VMAIN) from=92u to=99.9u
.meas tran i_dump_idle_ua param='abs(i_dump_idle)*1e6'
.meas tran i_vddh_idle_ua param='abs(i_vddh_idle)*1e6'

.meas tran pwr_ok_on_vdd find v(VDD) when v(PWR_OK)={vddh/2} rise=1
.meas tran pwr_ok_off_vdd find v(VDD) when v(PWR_OK)={vddh/2} fall=1
.meas tran pwr_ok_powerup_max_v max v(PWR_OK) from=0 to=15u
.meas tran t_safe trig v(PWR_OK) val={vddh/2} fall=1 targ v(x1.gate_short_act) val={vddh/2} rise=1 td=110u
.meas tran t_safe_ns param='t_safe*1e9'
.meas tran pwr_ok_vdd_lost_v find v(PWR_OK) at=124u
.meas tran i_vddh_vdd_lost avg i(VMAIN) from=120u to=124u
.meas tran i_vddh_vdd_lost_ua param='abs(i_vddh_vdd_lost)*1e6'
.meas tran i_sink_vdd_lost avg i(VSINK) from=120u to=124u
.meas tran i_sink_vdd_lost_ua param='abs(i_sink_vdd_lost)*1e6'
.meas tran lost_high_ret_v find v(x1.gate_high_ret) at=124u
.meas tran lost_low_act_v find v(x1.gate_low_act) at=124u
.meas tran lost_dump_v find v(x1.gate_dump) at=124u
.meas tran lost_short_act_v find v(x1.gate_short_act) at=124u
.meas tran lost_short_ret_v find v(x1.gate_short_ret) at=124u

* EN dropped at 50 us in the cathodic phase of X2
.meas tran t_en_high_off trig v(ENH_DROP) val={vddh/2} fall=1 targ v(x2.gate_high_ret) val={vddh-0.8} rise=1 td=45u
.meas tran t_en_low_off trig v(ENH_DROP) val={vddh/2} fall=1 targ v(x2.gate_low_act) val=1.2 fall=1 td=45u
.meas tran t_en_short trig v(ENH_DROP) val={vddh/2} fall=1 targ v(x2.gate_short_act) val={vddh/2} rise=1 td=45u
.meas tran t_en_high_off_ns param='t_en_high_off*1e9'
.meas tran t_en_low_off_ns param='t_en_low_off*1e9'
.meas tran t_en_short_ns param='t_en_short*1e9'
.meas tran en_dump_gate_min_v min v(x2.gate_dump) from=50u to=60u
.meas tran en_act_max_v max v(ACT2) from=50u to=60u
.meas tran en_ret_max_v max v(RET2) from=50u to=60u
.meas tran en_ret_end_v find v(RET2) at=52u

* dump held after DUMP falls into IDLE at 87 us
.meas tran t_dump_hold trig v(DUMP) val={vdd/2} fall=1 td=86.5u targ v(x1.gate_dump) val={vddh/2} rise=1 td=86.5u
.meas tran t_dump_hold_ns param='t_dump_hold*1e9'

* sink hold: high in IDLE and after VDD is lost, low from WARM to the end of the pulse
.meas tran idle_hold_v find v(SINK_IDLE) at=30u
.meas tran warm_hold_max_v max v(SINK_IDLE) from=32.2u to=87u
.meas tran lost_hold_v find v(SINK_IDLE) at=124u

.control
run
write hbridge.raw
let vh = v(VDDH)
let sink = v(SINK)

* conduction by gate drive, 0.8 V past the source
let dump_on = (vh - v(x1.gate_dump)) gt 0.8
let low_act_on = (v(x1.gate_low_act) - sink) gt 0.8
let low_ret_on = (v(x1.gate_low_ret) - sink) gt 0.8
let neither = (1 - dump_on) * (1 - low_act_on) * (1 - low_ret_on)
let window = (time gt 33u) * (time lt 86.9u)
let starved = neither * window
meas tran sink_gap integ starved from=0 to=125u
let gap_ns = sink_gap*1e9
print gap_ns

* high side with short or low side of the same electrode, 0.8 V past the source
let overlap = 0 * time
let overlap = overlap + ((vh - v(x1.gate_high_act)) gt 0.8) * (v(x1.gate_short_act) gt 0.8)
let overlap = overlap + ((vh - v(x1.gate_high_ret)) gt 0.8) * (v(x1.gate_short_ret) gt 0.8)
let overlap = overlap + ((vh - v(xs.gate_high_act)) gt 0.8) * (v(xs.gate_short_act) gt 0.8)
let overlap = overlap + ((vh - v(xs.gate_high_ret)) gt 0.8) * (v(xs.gate_short_ret) gt 0.8)
let overlap = overlap + ((vh - v(x1.gate_high_act)) gt 0.8) * ((v(x1.gate_low_act) - sink) gt 0.8)
let overlap = overlap + ((vh - v(x1.gate_high_ret)) gt 0.8) * ((v(x1.gate_low_ret) - sink) gt 0.8)
let overlap = overlap + ((vh - v(xs.gate_high_act)) gt 0.8) * ((v(xs.gate_low_act) - 0.35) gt 0.8)
let overlap = overlap + ((vh - v(xs.gate_high_ret)) gt 0.8) * ((v(xs.gate_low_ret) - 0.35) gt 0.8)
meas tran overlap_time integ overlap from=0 to=125u
let overlap_ns = overlap_time*1e9
print overlap_ns
quit
.endc
.end
