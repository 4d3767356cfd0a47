* linquad calibration bench around the model

* clock, reset and start
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n
vreset nreset 0 dc 0 pwl(0 0 {t_reset} 0 {t_reset+t_logic_edge} {vdd})
vstart nstart 0 dc 0 pwl(0 0 {t_go} 0 {t_go+t_logic_edge} {vdd})
alogic [nreset nstart range] [rst_n start range_bit] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller and the detector's sequencer in Icarus, model line from the driver.
* d_cosim takes the first node of each list as the top bit of its vector.
acontrol [clk rst_n start range_bit source_positive err7 err6 err5 err4 err3 err2 err1 err0]
+ [trim3 trim2 trim1 trim0 meas_req busy done clear window sample] controller

* CODE pins through 1 kOhm, as the fixture drives them
adrive [trim0 trim1 trim2 trim3 meas_req busy done] [drive0 drive1 drive2 drive3 req_level busy_level done_level] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rpin0 drive0 pin0 1k
rpin1 drive1 pin1 1k
rpin2 drive2 pin2 1k
rpin3 drive3 pin3 1k

* the model as the chain, its CODE pins on the controller
ndut vdd vss iin iout iref range pin0 pin1 pin2 pin3 track linquad_model

* detector: source and load currents at 1 V per uA
hsource source 0 vsrc 1meg
hload load 0 vload 1meg

* local oscillator at the excitation frequency
blo_cos lo_cos 0 v = cos({6.283185307*f_sig} * time)
blo_sin lo_sin 0 v = sin({6.283185307*f_sig} * time)

* window and clear of the sums, 0 to 1 V
acontrols [clear window sample] [clear_level window_level sample_level] control_out
.model control_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* demodulate source and load against the oscillator over the window,
* each sum near 1 V for a whole-scale sine at the end of the window
.param c_sum=10p sum_gain={2*c_sum*f_sig/cycles}
bsource_cos 0 source_cos i = {sum_gain} * v(window_level) * v(source) * v(lo_cos)
bsource_sin 0 source_sin i = {sum_gain} * v(window_level) * v(source) * v(lo_sin)
bload_cos 0 load_cos i = {sum_gain} * v(window_level) * v(load) * v(lo_cos)
bload_sin 0 load_sin i = {sum_gain} * v(window_level) * v(load) * v(lo_sin)
csource_cos source_cos 0 {c_sum}
csource_sin source_sin 0 {c_sum}
cload_cos load_cos 0 {c_sum}
cload_sin load_sin 0 {c_sum}
sclear_source_cos source_cos 0 clear_level 0 clear_switch
sclear_source_sin source_sin 0 clear_level 0 clear_switch
sclear_load_cos load_cos 0 clear_level 0 clear_switch
sclear_load_sin load_sin 0 clear_level 0 clear_switch
.model clear_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* load phasor times the conjugate of the source phasor, its angle is minus the lag
bcross_re cross_re 0 v = v(load_cos) * v(source_cos) + v(load_sin) * v(source_sin)
bcross_im cross_im 0 v = v(load_cos) * v(source_sin) - v(load_sin) * v(source_cos)

* lag minus 90 degrees, saturated beyond 0 and 180 degrees of lag
* (the min() keeps the unused branch finite while the sums are cleared)
blag_error lag_error 0 v = v(cross_im) < 0 ? 57.2957795131 * atan(v(cross_re) / min(v(cross_im), -1e-30)) : (v(cross_re) > 0 ? -90 : 90)

* err in LSB of 0.25 degree, two's complement, gated by sample.
* The word sits half an LSB above the count, so floor() never meets an integer
* that the solver holds a hair low.
bcount count 0 v = max(-128, min(127, floor(4 * v(lag_error) + 0.5)))
bword word 0 v = v(count) < 0 ? v(count) + 256.5 : v(count) + 0.5
bbit0 bit0 0 v = v(sample_level) * (floor(v(word)) - 2 * floor(v(word) / 2))
bbit1 bit1 0 v = v(sample_level) * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bbit2 bit2 0 v = v(sample_level) * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bbit3 bit3 0 v = v(sample_level) * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bbit4 bit4 0 v = v(sample_level) * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bbit5 bit5 0 v = v(sample_level) * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
bbit6 bit6 0 v = v(sample_level) * (floor(v(word) / 64) - 2 * floor(v(word) / 128))
bbit7 bit7 0 v = v(sample_level) * (floor(v(word) / 128) - 2 * floor(v(word) / 256))
aword [bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0] [err7 err6 err5 err4 err3 err2 err1 err0] bit_in
.model bit_in adc_bridge in_low=0.5 in_high=0.5

* rising edges of the source time the window
asign [source] [source_positive] sign_in
.model sign_in adc_bridge in_low=0 in_high=0
