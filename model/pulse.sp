* sentrode code-100 biphasic pulse with the behavioural sink model
* One model instance stands for the sink in each phase. The bridge is drawn as resistors that
* turn on smoothly with their control, so this deck shows the electrode's charge and voltage,
* not the bridge's own edges. It runs in build/model, next to the compiled model.

.param vdd=3.0 vddl=1.2
* typical parameters, from the model bench at tt on the extracted core (CI run of commit a3225ce)
.param i_unit=200n ratio=50 rout=534Meg

.model sink_model sentrode_sink i_unit={i_unit} ratio={ratio} rout={rout}
.func on(control) {0.5 * (1 + tanh((control - 0.6) / 0.05))}
.options method=gear reltol=1e-4

vddh vddh 0 {vdd}

* cathodic 10 to 50 us, interphase to 56 us, anodic to 96 us, then shorted
vcath cath 0 pwl(0 0 10u 0 10.05u {vddl} 50u {vddl} 50.05u 0)
vanod anod 0 pwl(0 0 56u 0 56.05u {vddl} 96u {vddl} 96.05u 0)
vshort short 0 pwl(0 {vddl} 9.9u {vddl} 9.95u 0 96.1u 0 96.15u {vddl})
vlow low 0 0

* code 100 is bits 2, 5 and 6
ncathodic e_act 0 low low cath low low cath cath low sink_model
nanodic e_ret 0 low low anod low low anod anod low sink_model

* high sides 60 Ohm, shorts 100 Ohm, 10 pF on each pin
bhigh_ret vddh e_ret i = v(vddh, e_ret) * (on(v(cath)) / 60 + 1e-9)
bhigh_act vddh e_act i = v(vddh, e_act) * (on(v(anod)) / 60 + 1e-9)
bshort_act e_act 0 i = v(e_act) * (on(v(short)) / 100 + 1e-9)
bshort_ret e_ret 0 i = v(e_ret) * (on(v(short)) / 100 + 1e-9)
cpin_act e_act 0 10p
cpin_ret e_ret 0 10p

relectrode e_act electrode_mid 2k
celectrode electrode_mid electrode_ret 100n
vsense electrode_ret e_ret 0

.control
set num_threads=1
pre_osdi sentrode_sink.osdi
tran 50n 120u
let current = i(vsense)
meas tran charge_cathodic integ current from=10u to=50u
meas tran charge_anodic integ current from=56u to=96u
meas tran current_cathodic find current at=45u
meas tran e_act_min min v(e_act)
let net_charge_pct = 100 * abs(charge_cathodic + charge_anodic) / abs(charge_cathodic)
print net_charge_pct
set wr_singlescale
set wr_vecnames
wrdata model_pulse.txt current v(e_act) v(e_ret)
.endc
.end
