* sentrode while idle: code 100, then a step from 0 to 255 and back

.param vdd=3.3 vddl=1.2
* Sparse 1.3 orders this matrix badly at the slow corner and spends most of the run factoring, so KLU
.options method=gear reltol=1e-4 klu

.include ../build/netlist/sentrode.spice
.include sequencer_drive.inc
.save v(xdut.vdac) v(code7)

vddh vddh 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vbuffer vbuffer 0 pwl(0 0 2u {vddl})
* the reference starts once VDDH is up, as one powered from VDDH would
iref vddh iref pwl(0 0 2u 0 2.1u 5u)

vclock clock_source 0 pulse(0 {vddl} 500n 5n 5n 495n 1u)
vreset reset_source 0 pwl(0 0 4.2u 0 4.205u {vddl})
ven en_source 0 pwl(0 0 2u {vddl})
vtrig trig_source 0 0

* code 100, then 0 from 12 us, 255 from 17 us and 0 again from 27 us; the sequencer takes each at the next clock edge
vcode0 code_source0 0 pwl(0 0 12u 0 12.005u 0 17u 0 17.005u {vddl} 27u {vddl} 27.005u 0)
vcode1 code_source1 0 pwl(0 0 12u 0 12.005u 0 17u 0 17.005u {vddl} 27u {vddl} 27.005u 0)
vcode2 code_source2 0 pwl(0 {vddl} 12u {vddl} 12.005u 0 17u 0 17.005u {vddl} 27u {vddl} 27.005u 0)
vcode3 code_source3 0 pwl(0 0 12u 0 12.005u 0 17u 0 17.005u {vddl} 27u {vddl} 27.005u 0)
vcode4 code_source4 0 pwl(0 0 12u 0 12.005u 0 17u 0 17.005u {vddl} 27u {vddl} 27.005u 0)
vcode5 code_source5 0 pwl(0 {vddl} 12u {vddl} 12.005u 0 17u 0 17.005u {vddl} 27u {vddl} 27.005u 0)
vcode6 code_source6 0 pwl(0 {vddl} 12u {vddl} 12.005u 0 17u 0 17.005u {vddl} 27u {vddl} 27.005u 0)
vcode7 code_source7 0 pwl(0 0 12u 0 12.005u 0 17u 0 17.005u {vddl} 27u {vddl} 27.005u 0)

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
tran 50n 42u

let vdac = v(xdut.vdac)
let code7 = v(code7)
wrdata code_step.txt vdac code7
.endc
.end
