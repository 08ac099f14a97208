bias reference copies, enable and start-up
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sentrode_bias.spice
.param vddh=3.3 vdd=1.2 iref=5u
.temp 27
.options method=gear reltol=1e-4

* supplies
VH VDDH 0 pwl(0 0 1u {vddh})
VL VDD 0 pwl(0 0 1u 0 2u {vdd})
VS VSS 0 0

* reference current from outside
IR 0 IREF {iref}

* PWR_OK from a VDDH gate and EN from a VDD gate, 1 kOhm each
VP PWR_OK_SOURCE 0 pwl(0 0 2.5u 0 2.51u {vddh} 30u {vddh} 30.01u 0)
RP PWR_OK_SOURCE PWR_OK 1k
VE EN_SOURCE 0 pwl(0 0 4u 0 4.01u {vdd} 16u {vdd} 16.01u 0 22u 0 22.01u {vdd})
RE EN_SOURCE EN 1k

* trim pins at code 0, each through 1 kOhm
VTRIM TRIM_SOURCE 0 0
RTRIM0 TRIM_SOURCE TRIM0 1k
RTRIM1 TRIM_SOURCE TRIM1 1k
RTRIM2 TRIM_SOURCE TRIM2 1k
RTRIM3 TRIM_SOURCE TRIM3 1k
RTRIM4 TRIM_SOURCE TRIM4 1k
RTRIM5 TRIM_SOURCE TRIM5 1k

X1 IREF EN PWR_OK VSET IB_DAC IB_MAIN IB_SERVO ENH VDD VDDH VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sentrode_bias

* loads: dac reference diode, op-amp tail diodes, enable inputs of dac and core
VMD VDDH LOAD_DAC 0
XLD IB_DAC IB_DAC LOAD_DAC VDDH sg13_hv_pmos w=25u l=8u ng=25 m=1
VMM VDDH LOAD_MAIN 0
XLM IB_MAIN IB_MAIN LOAD_MAIN VDDH sg13_hv_pmos w=4u l=2u ng=1 m=1
VMS VDDH LOAD_SERVO 0
XLS IB_SERVO IB_SERVO LOAD_SERVO VDDH sg13_hv_pmos w=4u l=2u ng=1 m=1
XLE ENH VSS cparasitic C=300f

.save v(VSET) v(ENH) v(EN) v(VDD) v(IREF) i(VMD) i(VMM) i(VMS) i(VH) i(VL)
.tran 10n 36u

.control
run

* on, settled
meas tran vset_v avg v(VSET) from=14u to=15u
meas tran i_dac avg i(VMD) from=14u to=15u
meas tran i_main avg i(VMM) from=14u to=15u
meas tran i_servo avg i(VMS) from=14u to=15u
meas tran i_vddh avg i(VH) from=14u to=15u
meas tran i_vdd avg i(VL) from=14u to=15u
meas tran enh_v avg v(ENH) from=14u to=15u
meas tran iref_pin_v avg v(IREF) from=14u to=15u
meas tran vdd_level find v(VDD) at=14u
let vset_mv = vset_v*1e3
let ib_dac_ua = i_dac*1e6
let ib_main_ua = i_main*1e6
let ib_servo_ua = i_servo*1e6
let ib_dac_error_pct = (i_dac/5e-6-1)*100
let own_current_ua = (-i_vddh-i_dac-i_main-i_servo-i_vdd)*1e6

* start-up from EN, to within 1 % of the settled value
let vdd_half = vdd_level/2
let dac_target = 0.99*i_dac
let vset_target = 0.99*vset_v
meas tran t_en when v(EN)=$&vdd_half rise=1
meas tran t_dac when i(VMD)=$&dac_target rise=1
meas tran t_vset when v(VSET)=$&vset_target rise=1
let startup_dac_us = (t_dac-t_en)*1e6
let startup_vset_us = (t_vset-t_en)*1e6

* EN low, then PWR_OK low with EN high
meas tran vset_en_off find v(VSET) at=21u
meas tran i_dac_en_off find i(VMD) at=21u
meas tran i_main_en_off find i(VMM) at=21u
meas tran enh_en_off find v(ENH) at=21u
meas tran vset_pwr_off find v(VSET) at=35.5u
meas tran i_dac_pwr_off find i(VMD) at=35.5u
meas tran enh_pwr_off find v(ENH) at=35.5u
let vset_off_mv = max(vset_en_off, vset_pwr_off)*1e3
let ib_off_na = max(max(i_dac_en_off, i_main_en_off), i_dac_pwr_off)*1e9
let enh_off_v = max(enh_en_off, enh_pwr_off)

print vset_mv ib_dac_ua ib_main_ua ib_servo_ua ib_dac_error_pct own_current_ua enh_v iref_pin_v
print startup_dac_us startup_vset_us vset_off_mv ib_off_na enh_off_v
.endc

.end
