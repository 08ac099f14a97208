sink output characteristic at code 255
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../build/netlist/sentrode_bias.spice
.include ../build/netlist/sentrode_dac.spice
.include ../build/netlist/sentrode_core.spice
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8

* supplies and reference
vddh vddh 0 {vdd}
vlog vdd 0 {vddl}
iref 0 iref 5u
ven en_drive 0 {vddl}
ren en_drive en 1k
vpwr pwr_drive 0 {vdd}
rpwr pwr_drive pwr_ok 1k

* code 255, each bit through 1 kOhm
vcode code_drive 0 {vddl}
rc0 code_drive code0 1k
rc1 code_drive code1 1k
rc2 code_drive code2 1k
rc3 code_drive code3 1k
rc4 code_drive code4 1k
rc5 code_drive code5 1k
rc6 code_drive code6 1k
rc7 code_drive code7 1k

* trim pins at code 0, each through 1 kOhm
vtrim trim_source 0 0
rtrim0 trim_source trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 trim_source trim3 1k
rtrim4 trim_source trim4 1k
rtrim5 trim_source trim5 1k

xbias iref en pwr_ok vset ib_dac ib_main ib_servo enh vdd vddh 0 trim0 trim1 trim2 trim3 trim4 trim5 sentrode_bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac enh vdac vdd vddh 0 sentrode_dac
xcore vdac sink vset ib_main ib_servo enh 0 vddh 0 sentrode_core

vsink sink 0 1.5

.control
set num_threads=1
save v(sink) i(vsink) v(xcore.x) v(xcore.y)
dc vsink 0.3 2.6 0.01
let isink = -i(vsink)
meas dc i_nominal find isink at=1.5

* small-signal output conductance from neighbouring points
let conductance = abs(deriv(isink))
meas dc conductance_max max conductance from=0.5 to=2.5
let rout_mohm = 1e-6/conductance_max
echo "rout_mohm = $&rout_mohm"

let change = 100*abs(isink - i_nominal)/i_nominal
meas dc droop_pct max change from=0.35 to=1.5

* the signed error carries the op-amps' random offset, X against Y at about 1.1 % a millivolt
let fs_error_pct = 100*abs(i_nominal - 2.55m)/2.55m
let fs_signed_pct = 100*(i_nominal - 2.55m)/2.55m
let fs_current_ma = i_nominal*1e3
let offset = v(xcore.x) - v(xcore.y)
meas dc offset_v find offset at=1.5
let offset_mv = offset_v*1e3
echo "fs_error_pct = $&fs_error_pct"
echo "fs_signed_pct = $&fs_signed_pct"
echo "offset_mv = $&offset_mv"
echo "fs_current_ma = $&fs_current_ma"
.endc
.end
