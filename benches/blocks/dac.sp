dac output current against code and output voltage
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sentrode_bias.spice
.include ../../build/netlist/sentrode_dac.spice
.param vddh=3.3 vdd=1.2 iref=5u
.param vout_a=1.0 vout_b=0.5 vout_c=2.0
.temp 27
.options method=gear reltol=1e-4

* supplies
VH VDDH 0 pwl(0 0 1u {vddh})
VL VDD 0 pwl(0 0 1u 0 2u {vdd})
VS VSS 0 0
IR 0 IREF {iref}

* enables, 1 kOhm each
VP PWR_OK_SOURCE 0 pwl(0 0 1.5u 0 1.51u {vddh})
RP PWR_OK_SOURCE PWR_OK 1k
VE EN_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 66u {vdd} 66.01u 0)
RE EN_SOURCE EN 1k

* codes 255 (from EN on), 0, 1, 127, 128 at 4 us each, for OUT at vout_a, vout_b and vout_c
VC0 CODE0_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 10u {vdd} 10.01u 0 14u 0 14.01u {vdd} 22u {vdd} 22.01u 0
+ 26u 0 26.01u {vdd} 30u {vdd} 30.01u 0 34u 0 34.01u {vdd} 42u {vdd} 42.01u 0 46u 0 46.01u {vdd}
+ 50u {vdd} 50.01u 0 54u 0 54.01u {vdd} 62u {vdd} 62.01u 0)
VC16 CODE16_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 10u {vdd} 10.01u 0 18u 0 18.01u {vdd} 22u {vdd}
+ 22.01u 0 26u 0 26.01u {vdd} 30u {vdd} 30.01u 0 38u 0 38.01u {vdd} 42u {vdd} 42.01u 0 46u 0
+ 46.01u {vdd} 50u {vdd} 50.01u 0 58u 0 58.01u {vdd} 62u {vdd} 62.01u 0)
VC7 CODE7_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 10u {vdd} 10.01u 0 22u 0 22.01u {vdd} 30u {vdd} 30.01u 0
+ 42u 0 42.01u {vdd} 50u {vdd} 50.01u 0 62u 0 62.01u {vdd})
RC0 CODE0_SOURCE CODE0 1k
RC1 CODE16_SOURCE CODE1 1k
RC2 CODE16_SOURCE CODE2 1k
RC3 CODE16_SOURCE CODE3 1k
RC4 CODE16_SOURCE CODE4 1k
RC5 CODE16_SOURCE CODE5 1k
RC6 CODE16_SOURCE CODE6 1k
RC7 CODE7_SOURCE CODE7 1k
VO OUT 0 pwl(0 {vout_a} 26u {vout_a} 26.1u {vout_b} 46u {vout_b} 46.1u {vout_c})

* trim pins at code 0, each through 1 kOhm
VTRIM TRIM_SOURCE 0 0
RTRIM0 TRIM_SOURCE TRIM0 1k
RTRIM1 TRIM_SOURCE TRIM1 1k
RTRIM2 TRIM_SOURCE TRIM2 1k
RTRIM3 TRIM_SOURCE TRIM3 1k
RTRIM4 TRIM_SOURCE TRIM4 1k
RTRIM5 TRIM_SOURCE TRIM5 1k

X1 IREF EN PWR_OK VSET IB_DAC IB_MAIN IB_SERVO ENH VDD VDDH VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sentrode_bias
VMD VDDH VDDH_DAC 0
X2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IB_DAC ENH OUT VDD VDDH_DAC VSS sentrode_dac

* op-amp tail diodes on the other bias outputs
XLM IB_MAIN IB_MAIN VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 m=1
XLS IB_SERVO IB_SERVO VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 m=1

.save i(VO) i(VMD) v(EN) v(VDD)
.tran 20n 70u

.control
run

* output current, last microsecond of each code
meas tran i_c255_a avg i(VO) from=9u to=10u
meas tran i_c0_a avg i(VO) from=13u to=14u
meas tran i_c1_a avg i(VO) from=17u to=18u
meas tran i_c127_a avg i(VO) from=21u to=22u
meas tran i_c128_a avg i(VO) from=25u to=26u
meas tran i_c255_b avg i(VO) from=29u to=30u
meas tran i_c0_b avg i(VO) from=33u to=34u
meas tran i_c1_b avg i(VO) from=37u to=38u
meas tran i_c127_b avg i(VO) from=41u to=42u
meas tran i_c128_b avg i(VO) from=45u to=46u
meas tran i_c255_c avg i(VO) from=49u to=50u
meas tran i_c0_c avg i(VO) from=53u to=54u
meas tran i_c1_c avg i(VO) from=57u to=58u
meas tran i_c127_c avg i(VO) from=61u to=62u
meas tran i_c128_c avg i(VO) from=65u to=66u
meas tran i_off avg i(VO) from=69u to=70u
meas tran i_supply avg i(VMD) from=9u to=10u

let lsb = i_c255_a/255

* start-up from EN at code 255, to within 1 % of the settled current
meas tran vdd_level find v(VDD) at=5u
let vdd_half = vdd_level/2
let target = 0.99*i_c255_a
meas tran t_en when v(EN)=$&vdd_half rise=1
meas tran t_up when i(VO)=$&target rise=1
let startup_us = (t_up-t_en)*1e6

let code1_1v0_na = i_c1_a*1e9
let code127_1v0_ua = i_c127_a*1e6
let code128_1v0_ua = i_c128_a*1e6
let code255_1v0_ua = i_c255_a*1e6
let code1_0v5_na = i_c1_b*1e9
let code255_0v5_ua = i_c255_b*1e6
let code1_2v0_na = i_c1_c*1e9
let code255_2v0_ua = i_c255_c*1e6
let code0_na = max(max(i_c0_a, i_c0_b), i_c0_c)*1e9
let lsb_na = lsb*1e9
let full_scale_error_pct = (i_c255_a/(255*5u/25)-1)*100
let dnl_mid_lsb = (i_c128_a-i_c127_a)/lsb-1
let code255_shift_lsb = (i_c255_c-i_c255_b)/lsb
let code128_shift_lsb = (i_c128_c-i_c128_b)/lsb
let code127_shift_lsb = (i_c127_c-i_c127_b)/lsb
let off_na = i_off*1e9
let supply_ua = i_supply*1e6
print code1_1v0_na code127_1v0_ua code128_1v0_ua code255_1v0_ua code1_0v5_na code255_0v5_ua code1_2v0_na code255_2v0_ua
print startup_us code0_na lsb_na full_scale_error_pct dnl_mid_lsb code255_shift_lsb code128_shift_lsb code127_shift_lsb off_na supply_ua
.endc

.end
