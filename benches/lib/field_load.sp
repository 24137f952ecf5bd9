* SUPPLIES, FIELD LOAD OF CODE 5 AND A SUPPLY DIP
* VDD dips to dip_level (given by the deck) for 20 us from 21 us, with
* VDDL up throughout. The 2 us ramp and the load that follows only set up
* the dip, because start-up has benches of its own.
Vdd vdd 0 PWL(0 0 2u {vdd} 20u {vdd} 21u {dip_level} 41u {dip_level} 42u {vdd})
Vddl vddl 0 PWL(0 0 2u 0 3u {vdd_logic})
* tester probe not driving
Vtest vtest_source 0 0

* TESTER LOGIC INPUTS
* clock from 3.5 us, once VDDL is up, as in benches/lib/trim_request.sp
Vclk clk_in 0 PULSE(0 {vdd_logic} 3.5u 5n 5n 495n 1u)
Vrst rst_in 0 PWL(0 0 4.2u 0 4.21u {vdd_logic})
Vtrim trim_in 0 0
Vload load_in 0 PWL(0 0 5.2u 0 5.21u {vdd_logic} 7.2u {vdd_logic} 7.21u 0)
Vcode4 code_in4 0 0
Vcode3 code_in3 0 0
Vcode2 code_in2 0 {vdd_logic}
Vcode1 code_in1 0 0
Vcode0 code_in0 0 {vdd_logic}
