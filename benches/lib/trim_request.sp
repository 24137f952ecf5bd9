* SUPPLIES, TESTER AND TRIM REQUEST
* Start-up has benches of its own, so VDD ramps in 2 us here, and the
* logic waits for READY in any case. The DC values serve an operating
* point in the control block, the ramps the transient. The deck gives
* vtest_level and its own reset source.
Vdd vdd 0 dc {vdd} PWL(0 0 2u {vdd})
Vddl vddl 0 dc {vdd_logic} PWL(0 0 2u 0 3u {vdd_logic})
Vtest vtest_source 0 dc {vtest_level} PWL(0 0 3u 0 4u {vtest_level})

* TESTER LOGIC INPUTS
* The tester clocks the part once VDDL is up, as it would: clock edges
* during the ramp restarted the step sequence while the tree floated, and
* one mismatch sample stopped there (doc/notes/timestep-seeds.md).
Vclk clk_in 0 PULSE(0 {vdd_logic} 3.5u 5n 5n 495n 1u)
Vtrim trim_in 0 PWL(0 0 5.2u 0 5.21u {vdd_logic} 7.2u {vdd_logic} 7.21u 0)
Vload load_in 0 0
Vcode4 code_in4 0 0
Vcode3 code_in3 0 0
Vcode2 code_in2 0 0
Vcode1 code_in1 0 0
Vcode0 code_in0 0 0
