* sequencer under d_cosim, driving the IP through kit buffers
* the bench defines vbuffer, reset_source, trig_source, en_source and code_source0 to 7

* 1 MHz clock rising at 0.5 us, with 1 ns edges behind its 1 kOhm source resistance; the sequencer's
* bridge draws no current, so the pin carries no load. The XSPICE square source marks its edges as
* temporary breakpoints and leaves the step alone, where a pulse source cut it to a tenth after
* every corner and a flop's 5 fF on the pin then held it near 16 ps.
aclock 0 clock_source clock_generator
.model clock_generator square(cntl_array=[-1 1] freq_array=[1e6 1e6] out_low=0 out_high={vddl}
+ duty_cycle=0.5 rise_time=1n fall_time=1n)
rclock clock_source clock_pin 1k

* other inputs with real edges, each through 1 kOhm into a kit buffer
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
aenter [clock_pin reset_buf en trig_buf code_source7 code_source6 code_source5 code_source4
+ code_source3 code_source2 code_source1 code_source0]
+ [clk rst_n en_logic trig code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0] to_logic

asequencer [clk rst_n en_logic trig code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ cath_out anod_out dump_out short_out busy phase2 phase1 phase0] sequencer

aleave [code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ cath_out anod_out dump_out short_out]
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
