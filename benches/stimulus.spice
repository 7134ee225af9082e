* bench stimulus: clock, reset and codes
* The including deck defines the model code_sequence and the pd source pdsrc.

* clock, 100 MHz, rising edges at 5 ns + k * 10 ns
vclk clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* reset and power-down
vrst rstsrc 0 pwl(0 0 3n 0 3.1n {vddd})
rrst rstsrc rst_n 50
rpd pdsrc pd 50

* codes from the sequence file, 100 ps edges, 50 ohm
acodes [s0 s1 s2 s3 s4 s5 s6 s7] code_sequence
adrive [s0 s1 s2 s3 s4 s5 s6 s7] [p0 p1 p2 p3 p4 p5 p6 p7] code_pins
.model code_pins dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1e-15 t_rise=100p t_fall=100p
rcode0 p0 code0 50
rcode1 p1 code1 50
rcode2 p2 code2 50
rcode3 p3 code3 50
rcode4 p4 code4 50
rcode5 p5 code5 50
rcode6 p6 code6 50
rcode7 p7 code7 50
