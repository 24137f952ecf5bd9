search_range bench: a tester voltage below code 0, then one above code 31
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp

* SUPPLIES AND TESTER
* 20% either side of the target lies outside the span of the codes at every
* corner (code 0 and code 31 sit near -7.5% and +7.5% of code 16).
Vdd vdd 0 PWL(0 0 10u {vdd})
Vddl vddl 0 PWL(0 0 12u 0 14u {vdd_logic})
Vtest vtest_source 0 PWL(0 0 11u 0 12u {0.8*vref_target} 60u {0.8*vref_target} 61u {1.2*vref_target})

* TESTER LOGIC INPUTS
Vclk clk_in 0 PULSE(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Vrst rst_in 0 PWL(0 0 15.2u 0 15.21u {vdd_logic})
Vtrim trim_in 0 PWL(0 0 16.2u 0 16.21u {vdd_logic} 18.2u {vdd_logic} 18.21u 0
+ 62.2u 0 62.21u {vdd_logic} 64.2u {vdd_logic} 64.21u 0)
Vload load_in 0 0
Vcode4 code_in4 0 0
Vcode3 code_in3 0 0
Vcode2 code_in2 0 0
Vcode1 code_in1 0 0
Vcode0 code_in0 0 0

.include benches/lib/transient.sp
* The search's figures at tt agree within 0.3 uV of VREF and 0.2 uV of
* kick with the default reltol and with 1e-4, and the run takes half the
* time (doc/notes/search-time.md).
.options reltol=1e-3
.control
set num_threads=1
save v(done) v(range) v(code4) v(code0)
tran 20n 108u 0 20n
.include benches/measure/search_range.sp
.endc
.end
