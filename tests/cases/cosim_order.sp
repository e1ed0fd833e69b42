* sequencer bus order through d_cosim
* The decision input follows a fixed pattern, so the search must end at code 23 (10111).
.param vddd=1.2
vclk clk 0 pulse(0 1.2 50n 1n 1n 49n 100n)
vrst rst 0 pwl(0 0 10u 0 10.001u 1.2)
vdec dec 0 pwl(0 0 13.3u 0 13.301u 1.2 14.3u 1.2 14.301u 0 15.3u 0 15.301u 1.2)
abr [dec rst clk] [ddec drst dclk] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2}
adut [ddec drst dclk] [err done c4 c3 c2 c1 c0 strobe step az ren byp half d4 d3 d2 d1 d0] seq
.model seq d_cosim simulation="../../build/cosim/cal_seq.so"
aout [err done c4 c3 c2 c1 c0 strobe step az ren byp half d4 d3 d2 d1 d0]
+ [aerr adone ac4 ac3 ac2 ac1 ac0 astrobe astep aaz aren abyp ahalf ad4 ad3 ad2 ad1 ad0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.control
tran 10n 20u
let code = (v(ac4) gt 0.6)*16 + (v(ac3) gt 0.6)*8 + (v(ac2) gt 0.6)*4 + (v(ac1) gt 0.6)*2 + (v(ac0) gt 0.6)
let dac = (v(ad4) gt 0.6)*16 + (v(ad3) gt 0.6)*8 + (v(ad2) gt 0.6)*4 + (v(ad1) gt 0.6)*2 + (v(ad0) gt 0.6)
meas tran done_at when v(adone)=0.6 rise=1
meas tran first_step when v(astep)=0.6 rise=1
meas tran az_open when v(aaz)=0.6 fall=1
meas tran first_strobe when v(astrobe)=0.6 rise=1
meas tran half_on when v(ahalf)=0.6 rise=1
meas tran code_end find code at=19.9u
meas tran dac_end find dac at=19.9u
meas tran dac_first find dac at=12.6u
meas tran err_end find v(aerr) at=19.9u
meas tran ren_end find v(aren) at=19.9u
meas tran ren_search find v(aren) at=13u
meas tran byp_end find v(abyp) at=19.9u
meas tran byp_search find v(abyp) at=13u
meas tran byp_reset find v(abyp) at=9u
meas tran byp_on when v(abyp)=0.6 rise=1
.endc
.end
