* sentrode with EN dropped during the cathodic phase of a code-100 pulse

.param vdd=3.3 vddl=1.2
* Sparse 1.3 orders this matrix badly at the slow corner and spends most of the run factoring, so KLU
.options method=gear reltol=1e-4 klu

.include ../build/netlist/sentrode.spice
.include sequencer_drive.inc
.include ../build/save/whole.inc
.save i(vsense) i(vddh) v(en) v(e_act) v(e_ret)

vddh vddh 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vbuffer vbuffer 0 pwl(0 0 2u {vddl})
* the reference starts once VDDH is up, as one powered from VDDH would
iref vddh iref pwl(0 0 2u 0 2.1u 5u)

* EN falls 0.1 us after a clock edge, so a bridge that waits for the sequencer waits most of a period
vclock clock_source 0 pulse(0 {vddl} 500n 5n 5n 495n 1u)
vreset reset_source 0 pwl(0 0 4.2u 0 4.205u {vddl})
ven en_source 0 pwl(0 0 2u {vddl} 28.6u {vddl} 28.605u 0)
vtrig trig_source 0 pwl(0 0 10.2u 0 10.205u {vddl} 11.2u {vddl} 11.205u 0)
.param code_in=100
.include code_source.inc

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_startup.vvp"]

* trim pins at code 0, each through 1 kOhm
vtrim trim_source 0 0
rtrim0 trim_source trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 trim_source trim3 1k
rtrim4 trim_source trim4 1k
rtrim5 trim_source trim5 1k

xdut vddh vddl 0 iref en code0 code1 code2 code3 code4 code5 code6 code7
+ cath anod dump short e_act e_ret trim0 trim1 trim2 trim3 trim4 trim5 sentrode

relectrode e_act electrode_mid 2k
celectrode electrode_mid electrode_ret 100n
vsense electrode_ret e_ret 0

.control
set wr_singlescale
set wr_vecnames
tran 50n 34u
write enable_drop.raw

let current = i(vsense)
let en = v(en)
let vddh = v(vddh)
let gate_high_act = v(xdut.x4.gate_high_act)
let gate_high_ret = v(xdut.x4.gate_high_ret)
let gate_low_act = v(xdut.x4.gate_low_act)
let gate_low_ret = v(xdut.x4.gate_low_ret)
let gate_dump = v(xdut.x4.gate_dump)
let gate_short_act = v(xdut.x4.gate_short_act)
let gate_short_ret = v(xdut.x4.gate_short_ret)
wrdata enable_drop.txt current en vddh gate_high_act gate_high_ret gate_low_act gate_low_ret gate_dump gate_short_act gate_short_ret

meas tran e_act_max max v(e_act)
meas tran e_ret_max max v(e_ret)
meas tran e_act_min min v(e_act)
meas tran e_ret_min min v(e_ret)
.endc
.end
