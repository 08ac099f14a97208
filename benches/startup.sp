* sentrode start-up: supplies in either order, VDD lost mid-phase, code step 0 to 255 and back

.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4

.include ../build/netlist/sentrode.spice
.include sequencer_drive.inc
.include ../build/save/startup.inc

* one transient, since the co-simulation can't be reset between runs
* 0 to 70 us: VDD, then VDDH, then EN and a pulse
* 70 to 143 us: both down, VDDH, then VDD, then EN and a pulse
* 145 to 204 us: a pulse with VDD lost from 160 to 170 us
* 205 to 235 us: code 0, then 255 from 210 us, then 0 from 220 us
vddh vddh 0 pwl(0 0 5u 0 7u {vdd} 70u {vdd} 72u 0 76u 0 78u {vdd})
vddl vddl 0 pwl(0 0 1u 0 3u {vddl} 70u {vddl} 72u 0 80u 0 82u {vddl}
+ 160u {vddl} 161u 0 170u 0 172u {vddl})
vbuffer vbuffer 0 pwl(0 0 1u 0 3u {vddl} 70u {vddl} 72u 0 80u 0 82u {vddl})
iref vddh iref 5u

vclock clock_source 0 pulse(0 {vddl} 500n 5n 5n 495n 1u)
vreset reset_source 0 pwl(0 0 8.2u 0 8.205u {vddl} 69.2u {vddl} 69.205u 0 83.2u 0 83.205u {vddl})
ven en_source 0 pwl(0 0 10u 0 10.005u {vddl} 69u {vddl} 69.005u 0 85u 0 85.005u {vddl})
vtrig trig_source 0 pwl(0 0 10.2u 0 10.205u {vddl} 11.2u {vddl} 11.205u 0
+ 85.2u 0 85.205u {vddl} 86.2u {vddl} 86.205u 0
+ 145.2u 0 145.205u {vddl} 146.2u {vddl} 146.205u 0)

* code 100, then the step while idle
.func code_wave(n, t) {t < 205u ? floor(100 / pow(2, n)) - 2 * floor(100 / pow(2, n + 1)) : (t >= 210u && t < 220u ? 1 : 0)}
bcode0 code_source0 0 v = {vddl} * code_wave(0, time)
bcode1 code_source1 0 v = {vddl} * code_wave(1, time)
bcode2 code_source2 0 v = {vddl} * code_wave(2, time)
bcode3 code_source3 0 v = {vddl} * code_wave(3, time)
bcode4 code_source4 0 v = {vddl} * code_wave(4, time)
bcode5 code_source5 0 v = {vddl} * code_wave(5, time)
bcode6 code_source6 0 v = {vddl} * code_wave(6, time)
bcode7 code_source7 0 v = {vddl} * code_wave(7, time)

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_startup.vvp"]

xdut vddh vddl 0 iref en code0 code1 code2 code3 code4 code5 code6 code7
+ cath anod dump short e_act e_ret sentrode

relectrode e_act electrode_mid 2k
celectrode electrode_mid electrode_ret 100n
vsense electrode_ret e_ret 0

.control
set wr_singlescale
set wr_vecnames
tran 50n 235u
write startup.raw

let current = i(vsense)
let en = v(en)
let cath = v(cath)
let vdd = v(vddl)
let vdac = v(xdut.vdac)
let code7 = v(code7)
wrdata startup.txt current en cath vdd vdac code7

let vddh_current = -1000 * i(vddh)
meas tran peak_vddh_ma max vddh_current
meas tran e_act_max max v(e_act)
meas tran e_ret_max max v(e_ret)
meas tran e_act_min min v(e_act)
meas tran e_ret_min min v(e_ret)
.endc
.end
