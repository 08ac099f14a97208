dac unit matching, one fixed seed
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sentrode_bias.spice
.include ../../build/netlist/sentrode_dac.spice
.param vddh=3.3 vdd=1.2 iref=5u
.temp 27
.option seed=1
.options method=gear reltol=1e-4

* supplies
VH VDDH 0 pwl(0 0 1u {vddh})
VL VDD 0 pwl(0 0 1u 0 2u {vdd})
VS VSS 0 0
IR 0 IREF {iref}

* enables, 1 kOhm each
VP PWR_OK_SOURCE 0 pwl(0 0 1.5u 0 1.51u {vddh})
RP PWR_OK_SOURCE PWR_OK 1k
VE EN_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd})
RE EN_SOURCE EN 1k

* codes 255, 0, 1, 2, 4, 8, 16, 32, 64, 128, 127
VC0 CODE0_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0 11u 0 11.01u {vdd} 14u {vdd} 14.01u 0
+ 35u 0 35.01u {vdd})
VC1 CODE1_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0 14u 0 14.01u {vdd} 17u {vdd} 17.01u 0
+ 35u 0 35.01u {vdd})
VC2 CODE2_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0 17u 0 17.01u {vdd} 20u {vdd} 20.01u 0
+ 35u 0 35.01u {vdd})
VC3 CODE3_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0 20u 0 20.01u {vdd} 23u {vdd} 23.01u 0
+ 35u 0 35.01u {vdd})
VC4 CODE4_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0 23u 0 23.01u {vdd} 26u {vdd} 26.01u 0
+ 35u 0 35.01u {vdd})
VC5 CODE5_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0 26u 0 26.01u {vdd} 29u {vdd} 29.01u 0
+ 35u 0 35.01u {vdd})
VC6 CODE6_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0 29u 0 29.01u {vdd} 32u {vdd} 32.01u 0
+ 35u 0 35.01u {vdd})
VC7 CODE7_SOURCE 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0 32u 0 32.01u {vdd} 35u {vdd} 35.01u 0)
RC0 CODE0_SOURCE CODE0 1k
RC1 CODE1_SOURCE CODE1 1k
RC2 CODE2_SOURCE CODE2 1k
RC3 CODE3_SOURCE CODE3 1k
RC4 CODE4_SOURCE CODE4 1k
RC5 CODE5_SOURCE CODE5 1k
RC6 CODE6_SOURCE CODE6 1k
RC7 CODE7_SOURCE CODE7 1k
VO OUT 0 1.0

* trim pins at code 0, each through 1 kOhm
VTRIM TRIM_SOURCE 0 0
RTRIM0 TRIM_SOURCE TRIM0 1k
RTRIM1 TRIM_SOURCE TRIM1 1k
RTRIM2 TRIM_SOURCE TRIM2 1k
RTRIM3 TRIM_SOURCE TRIM3 1k
RTRIM4 TRIM_SOURCE TRIM4 1k
RTRIM5 TRIM_SOURCE TRIM5 1k

X1 IREF EN PWR_OK VSET IB_DAC IB_MAIN IB_SERVO ENH VDD VDDH VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sentrode_bias
X2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IB_DAC ENH OUT VDD VDDH VSS sentrode_dac

* op-amp tail diodes on the other bias outputs
XLM IB_MAIN IB_MAIN VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 m=1
XLS IB_SERVO IB_SERVO VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 m=1

.save i(VO)
.tran 20n 38u

.control
run
meas tran i_c255 avg i(VO) from=7u to=8u
meas tran i_c0 avg i(VO) from=10u to=11u
meas tran i_c1 avg i(VO) from=13u to=14u
meas tran i_c2 avg i(VO) from=16u to=17u
meas tran i_c4 avg i(VO) from=19u to=20u
meas tran i_c8 avg i(VO) from=22u to=23u
meas tran i_c16 avg i(VO) from=25u to=26u
meas tran i_c32 avg i(VO) from=28u to=29u
meas tran i_c64 avg i(VO) from=31u to=32u
meas tran i_c128 avg i(VO) from=34u to=35u
meas tran i_c127 avg i(VO) from=37u to=38u

* bit currents against code 0, and the step into each carry
let bits = vector(8)
let bits[0] = i_c1-i_c0
let bits[1] = i_c2-i_c0
let bits[2] = i_c4-i_c0
let bits[3] = i_c8-i_c0
let bits[4] = i_c16-i_c0
let bits[5] = i_c32-i_c0
let bits[6] = i_c64-i_c0
let bits[7] = i_c128-i_c0
let lsb = (i_c255-i_c0)/255
let dnl = vector(8)
let below = 0
let m = 0
while m < 8
  let dnl[m] = (bits[m]-below)/lsb-1
  let below = below+bits[m]
  let m = m+1
end
let dnl_mid_lsb = dnl[7]
let dnl_worst_lsb = dnl[0]
let m = 1
while m < 8
  if abs(dnl[m]) > abs(dnl_worst_lsb)
    let dnl_worst_lsb = dnl[m]
  end
  let m = m+1
end
let full_scale_error_pct = ((i_c255-i_c0)/(255*5u/25)-1)*100
let superposition_lsb = (i_c127-i_c0-(below-bits[7]))/lsb
print dnl_mid_lsb dnl_worst_lsb full_scale_error_pct superposition_lsb
.endc

.end
