* sentrode WARM edge at code 255: M2's gate in IDLE and the VDDH current when the dump closes

.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4

.include ../build/netlist/sentrode.spice
.include sequencer_drive.inc
.include ../build/save/pulse.inc

* supplies ramp up from zero, so that the start is a plain operating point
vddh vddh 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vbuffer vbuffer 0 pwl(0 0 2u {vddl})
* the reference starts once VDDH is up, as one powered from VDDH would
iref vddh iref pwl(0 0 2u 0 2.1u 5u)

* sequencer inputs: reset and trigger from the bench
vreset reset_source 0 pwl(0 0 4.2u 0 4.205u {vddl})
vtrig trig_source 0 pwl(0 0 12u 0 12.005u {vddl} 13u {vddl} 13.005u 0)
ven en_source 0 pwl(0 0 2u {vddl})
.param code_in=255
.include code_source.inc

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_pulse.vvp"]

* trim pins at code 0, each through 1 kOhm
vtrim trim_source 0 0
rtrim0 trim_source trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 trim_source trim3 1k
rtrim4 trim_source trim4 1k
rtrim5 trim_source trim5 1k

* device under test
xdut vddh vddl 0 iref en code0 code1 code2 code3 code4 code5 code6 code7
+ cath anod dump short e_act e_ret trim0 trim1 trim2 trim3 trim4 trim5 sentrode

* electrode model, current measured into E_RET
relectrode e_act electrode_mid 2k
celectrode electrode_mid electrode_ret 100n
vsense electrode_ret e_ret 0

.control
tran 50n 20.4u
write windup.raw
let supply = -i(vddh)
meas tran vg2_idle_v find v(xdut.x3.vg2) at=11u
meas tran t_warm when v(dump)={vddl/2} rise=1 td=10u
meas tran vddh_idle avg supply from=10u to=12u
meas tran vddh_warm avg supply from=18u to=19u
meas tran vddh_peak_warm max supply from=12u to=19u
let vddh_idle_ma = vddh_idle * 1e3
let vddh_warm_ma = vddh_warm * 1e3
let vddh_peak_warm_ma = vddh_peak_warm * 1e3
let vddh_overshoot_ma = (vddh_peak_warm - vddh_warm) * 1e3
print vddh_idle_ma
print vddh_warm_ma
print vddh_peak_warm_ma
print vddh_overshoot_ma
.endc
.end
