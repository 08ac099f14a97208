* sentrode pulse with DUMP 50 ns early: code 100, 40/6/40 us into 2 kOhm and 100 nF

.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4

.include ../build/netlist/sentrode.spice
.include ../build/save/pulse.inc

* supplies ramp up from zero, so that the start is a plain operating point
vddh vddh 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vbuffer vbuffer 0 pwl(0 0 2u {vddl})
* the reference starts once VDDH is up, as one powered from VDDH would
iref vddh iref pwl(0 0 2u 0 2.1u 5u)

* sequencer inputs: clock, reset and trigger from the bench
vclock clock_source 0 pulse(0 {vddl} 500n 5n 5n 495n 1u)
vreset reset_source 0 pwl(0 0 4.2u 0 4.205u {vddl})
vtrig trig_source 0 pwl(0 0 12u 0 12.005u {vddl} 13u {vddl} 13.005u 0)
ven en_source 0 pwl(0 0 2u {vddl})
.param code_in=100
.include code_source.inc

* sequencer under d_cosim, driving the IP through kit buffers

* inputs with real edges, each through 1 kOhm into a kit buffer
rclock clock_source clock_pin 1k
xclock clock_buf clock_pin vbuffer 0 sg13g2_buf_1
rreset reset_source reset_pin 1k
xreset reset_buf reset_pin vbuffer 0 sg13g2_buf_1
rtrig trig_source trig_pin 1k
xtrig trig_buf trig_pin vbuffer 0 sg13g2_buf_1
ren en_source en_pin 1k
xen en en_pin vbuffer 0 sg13g2_buf_1
cen en 0 20f

* equal thresholds, so that an edge never passes through an unknown state
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n
aenter [clock_buf reset_buf en trig_buf code_source7 code_source6 code_source5 code_source4
+ code_source3 code_source2 code_source1 code_source0]
+ [clk rst_n en_logic trig code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0] to_logic

asequencer [clk rst_n en_logic trig code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ cath_out anod_out dump_out short_out busy phase2 phase1 phase0] sequencer

* CATH and ANOD rise 50 ns after the sequencer's edge, so that DUMP falls that much ahead of them
.model command_lag d_buffer rise_delay=50n fall_delay=100p
alagcath cath_out cath_lagged command_lag
alaganod anod_out anod_lagged command_lag

aleave [code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ cath_lagged anod_lagged dump_out short_out]
+ [code_drive7 code_drive6 code_drive5 code_drive4 code_drive3 code_drive2 code_drive1 code_drive0
+ cath_drive anod_drive dump_drive short_drive] to_analog
rcode7 code_drive7 code7_pin 1k
xcode7 code7 code7_pin vbuffer 0 sg13g2_buf_1
ccode7 code7 0 20f
rcode6 code_drive6 code6_pin 1k
xcode6 code6 code6_pin vbuffer 0 sg13g2_buf_1
ccode6 code6 0 20f
rcode5 code_drive5 code5_pin 1k
xcode5 code5 code5_pin vbuffer 0 sg13g2_buf_1
ccode5 code5 0 20f
rcode4 code_drive4 code4_pin 1k
xcode4 code4 code4_pin vbuffer 0 sg13g2_buf_1
ccode4 code4 0 20f
rcode3 code_drive3 code3_pin 1k
xcode3 code3 code3_pin vbuffer 0 sg13g2_buf_1
ccode3 code3 0 20f
rcode2 code_drive2 code2_pin 1k
xcode2 code2 code2_pin vbuffer 0 sg13g2_buf_1
ccode2 code2 0 20f
rcode1 code_drive1 code1_pin 1k
xcode1 code1 code1_pin vbuffer 0 sg13g2_buf_1
ccode1 code1 0 20f
rcode0 code_drive0 code0_pin 1k
xcode0 code0 code0_pin vbuffer 0 sg13g2_buf_1
ccode0 code0 0 20f
rcath cath_drive cath_pin 1k
xcath cath cath_pin vbuffer 0 sg13g2_buf_1
ccath cath 0 20f
ranod anod_drive anod_pin 1k
xanod anod anod_pin vbuffer 0 sg13g2_buf_1
canod anod 0 20f
rdump dump_drive dump_pin 1k
xdump dump dump_pin vbuffer 0 sg13g2_buf_1
cdump dump 0 20f
rshort short_drive short_pin 1k
xshort short short_pin vbuffer 0 sg13g2_buf_1
cshort short 0 20f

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
