brownout bench: a loaded code survives VDD dips with VDDL up
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp

* SUPPLIES AND TESTER
* VDD dips to 2.0 V for 20 us while VDDL stays up, then drops to 0.3 V
* for 20 us, which stops the core and can lose the level shifters' state:
* READY must fall so that the logic drives its code again once the core is
* back. POR need not rise (at fast_hot it stays below 1 V), so
* deep_restarted is printed only.
Vdd vdd 0 PWL(0 0 10u {vdd} 50u {vdd} 51u 2.0 71u 2.0 72u {vdd}
+ 180u {vdd} 181u 0.3 201u 0.3 202u {vdd})
Vddl vddl 0 PWL(0 0 12u 0 14u {vdd_logic})
* tester probe not driving
Vtest vtest_source 0 0

* FIELD LOAD OF CODE 5
Vclk clk_in 0 PULSE(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Vrst rst_in 0 PWL(0 0 20.2u 0 20.21u {vdd_logic})
Vtrim trim_in 0 0
Vload load_in 0 PWL(0 0 30.2u 0 30.21u {vdd_logic} 32.2u {vdd_logic} 32.21u 0)
Vcode4 code_in4 0 0
Vcode3 code_in3 0 0
Vcode2 code_in2 0 {vdd_logic}
Vcode1 code_in1 0 0
Vcode0 code_in0 0 {vdd_logic}

.include benches/lib/transient.sp
.control
set num_threads=1
save v(vref) v(xdut.por) v(ready) v(xdut.xladder.tap5)
tran 20n 330u 0 50n
.include benches/measure/brownout.sp
.endc
.end
