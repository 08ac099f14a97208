* sentrode maximum-width case: code 40, 40/6/40 us into 2 kOhm and 10 nF
* stands in for 400/6/400 us into 100 nF, with the same stored I*T/C (1.6 V) and the same T/RC, at a tenth of the charge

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
.param code_in=40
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
celectrode electrode_mid electrode_ret 10n
vsense electrode_ret e_ret 0

.control
set wr_singlescale
set wr_vecnames
tran 50n 116u
write pulse.raw
let current = i(vsense)
let cath = v(cath)
let anod = v(anod)
let short = v(short)
let e_act = v(e_act)
let e_ret = v(e_ret)
let vddh_current = -i(vddh)
let dump = v(dump)
wrdata pulse.txt current cath anod short e_act e_ret vddh_current dump

let supply = -1e6 * (i(vddh) + i(vddl))
meas tran idle_supply_ua avg supply from=113u to=116u
meas tran e_act_max max v(e_act)
meas tran e_ret_max max v(e_ret)
meas tran e_act_min min v(e_act)
meas tran e_ret_min min v(e_ret)
.endc
.end
