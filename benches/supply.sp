* sentrode supply current at code 255 during a cathodic phase

.param vdd=3.3 vddl=1.2
* Sparse 1.3 orders this matrix badly at the slow corner and spends most of the run factoring, so KLU
.options method=gear reltol=1e-4 klu

.include ../build/netlist/sentrode.spice
.include sequencer_drive.inc
.save i(vddh) i(vddl) i(vsense)

vddh vddh 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vbuffer vbuffer 0 pwl(0 0 2u {vddl})
* the reference starts once VDDH is up, as one powered from VDDH would
iref vddh iref pwl(0 0 2u 0 2.1u 5u)

vreset reset_source 0 pwl(0 0 4.2u 0 4.205u {vddl})
vtrig trig_source 0 pwl(0 0 12u 0 12.005u {vddl} 13u {vddl} 13.005u 0)
ven en_source 0 pwl(0 0 2u {vddl})
.param code_in=255
.include code_source.inc

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_supply.vvp"]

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

* a lighter electrode keeps the full-scale current inside the compliance at 3.0 V
relectrode e_act electrode_mid 400
celectrode electrode_mid electrode_ret 100n
vsense electrode_ret e_ret 0

* cathodic phase from 20.5 to 50.5 us, settled over the last 20 us
.control
tran 50n 52u 0 250n
meas tran ivddh avg i(vddh) from=30u to=50u
meas tran ivdd avg i(vddl) from=30u to=50u
meas tran istim avg i(vsense) from=30u to=50u
let iq_ua = 1e6 * (abs(ivddh) + abs(ivdd) - abs(istim))
print iq_ua
let stimulus_ma = 1e3 * abs(istim)
print stimulus_ma
.endc
.end
