* sentrode start-up: supplies in either order, VDD lost mid-phase, code step 0 to 255 and back

.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4

.include ../build/netlist/sentrode.spice
.include sequencer_drive.inc
.include ../build/save/startup.inc

* one transient, since the co-simulation can't be reset between runs
* 0 to 72 us: VDD, then VDDH, then EN and a pulse
* 72 to 148 us: both down, VDDH, then VDD, then EN and a pulse
* 150 to 209 us: a pulse with VDD lost from 165 to 175 us
* 210 to 240 us: code 0, then 255 from 215 us, then 0 from 225 us
vddh vddh 0 pwl(0 0 5u 0 7u {vdd} 73u {vdd} 75u 0 79u 0 81u {vdd})
vddl vddl 0 pwl(0 0 1u 0 3u {vddl} 73u {vddl} 75u 0 83u 0 85u {vddl}
+ 165u {vddl} 166u 0 175u 0 177u {vddl})
vbuffer vbuffer 0 pwl(0 0 1u 0 3u {vddl} 73u {vddl} 75u 0 83u 0 85u {vddl})
* the reference is on only while VDDH is up, as one powered from VDDH would be
iref vddh iref pwl(0 0 7u 0 7.1u 5u 73u 5u 73.1u 0 81u 0 81.1u 5u)

* the sequencer leaves reset through four shorting cycles, so TRIG comes later
vclock clock_source 0 pulse(0 {vddl} 500n 5n 5n 495n 1u)
vreset reset_source 0 pwl(0 0 8.2u 0 8.205u {vddl} 72.2u {vddl} 72.205u 0 86.2u 0 86.205u {vddl})
ven en_source 0 pwl(0 0 12u 0 12.005u {vddl} 72u {vddl} 72.005u 0 90u 0 90.005u {vddl})
vtrig trig_source 0 pwl(0 0 12.2u 0 12.205u {vddl} 13.2u {vddl} 13.205u 0
+ 90.2u 0 90.205u {vddl} 91.2u {vddl} 91.205u 0
+ 150.2u 0 150.205u {vddl} 151.2u {vddl} 151.205u 0)

* code 100, then the step while idle
.func code_wave(n, t) {t < 210e-6 ? floor(100 / pow(2, n)) - 2 * floor(100 / pow(2, n + 1)) : (t >= 215e-6 && t < 225e-6 ? 1 : 0)}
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
tran 50n 240u
write startup.raw

let current = i(vsense)
let en = v(en)
let cath = v(cath)
let vdd = v(vddl)
let vdac = v(xdut.vdac)
let code7 = v(code7)
let supply = -i(vddh)
wrdata startup.txt current en cath vdd vdac code7 supply

let vddh_current = -1000 * i(vddh)
meas tran peak_vddh_ma max vddh_current
meas tran e_act_max max v(e_act)
meas tran e_ret_max max v(e_ret)
meas tran e_act_min min v(e_act)
meas tran e_ret_min min v(e_ret)
.endc
.end
