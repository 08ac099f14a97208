* sentrode start-up: VDD, then VDDH, from zero, then EN and a code-100 pulse

.param vdd=3.3 vddl=1.2
* Sparse 1.3 orders this matrix badly at the slow corner and spends most of the run factoring, so KLU
.options method=gear reltol=1e-4 klu

.include ../build/netlist/sentrode.spice
.include sequencer_drive.inc
.include ../build/save/whole.inc
.save i(vsense) i(vddh) v(en) v(cath) v(e_act) v(e_ret)

vddh vddh 0 pwl(0 0 5u 0 7u {vdd})
vddl vddl 0 pwl(0 0 1u 0 3u {vddl})
vbuffer vbuffer 0 pwl(0 0 1u 0 3u {vddl})
* the reference is on only while VDDH is up, as one powered from VDDH would be
iref vddh iref pwl(0 0 7u 0 7.1u 5u)

* the sequencer leaves reset through four shorting cycles, so TRIG comes later
vclock clock_source 0 pulse(0 {vddl} 500n 5n 5n 495n 1u)
vreset reset_source 0 pwl(0 0 8.2u 0 8.205u {vddl})
ven en_source 0 pwl(0 0 12u 0 12.005u {vddl})
vtrig trig_source 0 pwl(0 0 12.2u 0 12.205u {vddl} 13.2u {vddl} 13.205u 0)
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
tran 50n 72u
write startup.raw

let current = i(vsense)
let en = v(en)
let cath = v(cath)
wrdata startup.txt current en cath

let vddh_current = -1000 * i(vddh)
meas tran peak_vddh_ma max vddh_current
meas tran e_act_max max v(e_act)
meas tran e_ret_max max v(e_ret)
meas tran e_act_min min v(e_act)
meas tran e_ret_min min v(e_ret)
.endc
.end
