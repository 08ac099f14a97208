* sentrode supply events in one run: start-up, code step, pulse, power cycle, VDD loss and EN drop

.param vdd=3.3 vddl=1.2
* Sparse 1.3 orders this matrix badly at the slow corner and spends most of the run factoring, so KLU
.options method=gear reltol=1e-4 klu

.include ../build/netlist/sentrode.spice
.include sequencer_drive.inc
.include ../build/save/whole.inc
.save i(vsense) i(vddh) v(vddl) v(en) v(cath) v(anod) v(short) v(dump) v(code7) v(xdut.vdac) v(e_act) v(e_ret)

* spans that the post step measures one by one (signoff/sentrode.toml); every pulse is the pulse
* bench's code-100 pulse of 40/6/40 us, started at the clock edge 0.3 us after TRIG rises
*   0 to 112 us     VDD, then VDDH from zero, reset, EN at 12 us, first pulse
*   112 to 145 us   code 0 at 112 us, 255 at 117 us, 0 at 127 us, 100 at 142 us, while idle
*   145 to 245 us   a pulse with nothing else
*   245 to 365 us   EN low at 247 us, both supplies down, VDDH back, VDD back, EN at 265 us and a pulse
*   365 to 465 us   a pulse, with VDD lost from 380 to 392 us, 6.5 us into its cathodic phase
*   465 to 489 us   a pulse, with EN falling at 483.6 us, 10.1 us into its cathodic phase
* The power cycle comes before the two events that end a phase early, whose unbalanced charge stays
* on the electrode for its 200 us time constant and would change the nodes as the supplies fall.

* the sequencer and its buffers keep their supply while the IP loses VDD, and lose it in the power cycle
vddh vddh 0 pwl(0 0 5u 0 7u {vdd} 248u {vdd} 250u 0 254u 0 256u {vdd})
vddl vddl 0 pwl(0 0 1u 0 3u {vddl} 248u {vddl} 250u 0 258u 0 260u {vddl} 380u {vddl} 381u 0 390u 0 392u {vddl})
vbuffer vbuffer 0 pwl(0 0 1u 0 3u {vddl} 248u {vddl} 250u 0 258u 0 260u {vddl})
* the reference is on only while VDDH is up, as one powered from VDDH would be
iref vddh iref pwl(0 0 7u 0 7.1u 5u 248u 5u 248.1u 0 256u 0 256.1u 5u)

vreset reset_source 0 pwl(0 0 8.2u 0 8.205u {vddl} 247.2u {vddl} 247.205u 0 261.2u 0 261.205u {vddl})
ven en_source 0 pwl(0 0 12u 0 12.005u {vddl} 247u {vddl} 247.005u 0 265u 0 265.005u {vddl}
+ 483.6u {vddl} 483.605u 0)
vtrig trig_source 0 pwl(0 0 12.2u 0 12.205u {vddl} 13.2u {vddl} 13.205u 0
+ 145.2u 0 145.205u {vddl} 146.2u {vddl} 146.205u 0 265.2u 0 265.205u {vddl} 266.2u {vddl} 266.205u 0
+ 365.2u 0 365.205u {vddl} 366.2u {vddl} 366.205u 0 465.2u 0 465.205u {vddl} 466.2u {vddl} 466.205u 0)

* code 100 (bits 2, 5 and 6), except for the step
vcode0 code_source0 0 pwl(0 0 117u 0 117.005u {vddl} 127u {vddl} 127.005u 0)
vcode1 code_source1 0 pwl(0 0 117u 0 117.005u {vddl} 127u {vddl} 127.005u 0)
vcode2 code_source2 0 pwl(0 {vddl} 112u {vddl} 112.005u 0 117u 0 117.005u {vddl} 127u {vddl} 127.005u 0 142u 0 142.005u {vddl})
vcode3 code_source3 0 pwl(0 0 117u 0 117.005u {vddl} 127u {vddl} 127.005u 0)
vcode4 code_source4 0 pwl(0 0 117u 0 117.005u {vddl} 127u {vddl} 127.005u 0)
vcode5 code_source5 0 pwl(0 {vddl} 112u {vddl} 112.005u 0 117u 0 117.005u {vddl} 127u {vddl} 127.005u 0 142u 0 142.005u {vddl})
vcode6 code_source6 0 pwl(0 {vddl} 112u {vddl} 112.005u 0 117u 0 117.005u {vddl} 127u {vddl} 127.005u 0 142u 0 142.005u {vddl})
vcode7 code_source7 0 pwl(0 0 117u 0 117.005u {vddl} 127u {vddl} 127.005u 0)

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_pulse.vvp"]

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
* steps up to 250 ns between events; trtol stays at the 1 that the bridges impose, since the node
* stress peaks need it
tran 50n 489u 0 250n
write startup.raw

let current = i(vsense)
let en = v(en)
let cath = v(cath)
let vdd = v(vddl)
let supply = -i(vddh)
let vddh = v(vddh)
let vdac = v(xdut.vdac)
let code7 = v(code7)
let gate_high_act = v(xdut.x4.gate_high_act)
let gate_high_ret = v(xdut.x4.gate_high_ret)
let gate_low_act = v(xdut.x4.gate_low_act)
let gate_low_ret = v(xdut.x4.gate_low_ret)
let gate_dump = v(xdut.x4.gate_dump)
let gate_short_act = v(xdut.x4.gate_short_act)
let gate_short_ret = v(xdut.x4.gate_short_ret)
wrdata startup.txt current en cath vdd supply vddh vdac code7 gate_high_act gate_high_ret gate_low_act gate_low_ret gate_dump gate_short_act gate_short_ret

let vddh_current = -1000 * i(vddh)
meas tran peak_vddh_ma max vddh_current from=0 to=112u
meas tran reverse_peak_vddh_ma max vddh_current from=245u to=365u
.endc
.end
