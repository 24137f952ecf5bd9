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

meas tran vref_loaded find v(vref) at=45u

* LOADED CODE
* VREF after the load against the code-5 tap of the ladder at the same
* instant, so a part whose field load never reached the level shifters
* (VREF still at the code-16 tap) fails before any dip.
meas tran vtap5 find v(xdut.xladder.tap5) at=45u
let error_loaded = abs(vref_loaded - vtap5) / vtap5 * 100

meas tran vref_after find v(vref) at=178u
meas tran vref_deep find v(vref) at=330u
meas tran por_dip max v(xdut.por) from=50u to=100u
meas tran por_deep max v(xdut.por) from=180u to=230u
meas tran ready_dip min v(ready) from=50u to=100u
meas tran ready_deep min v(ready) from=180u to=230u
let error = abs(vref_after - vref_loaded) / vref_loaded * 100
let error_deep = abs(vref_deep - vref_loaded) / vref_loaded * 100
let restarted = por_dip gt 1.0
let restarted_deep = por_deep gt 1.0
let ready_fell = ready_dip lt 0.6
let ready_fell_deep = ready_deep lt 0.6
echo "vref_loaded_v = $&vref_loaded"
echo "vref_tap5_v = $&vtap5"
echo "loaded_error_pct = $&error_loaded"
echo "core_restarted = $&restarted"
echo "error_pct = $&error"
echo "deep_restarted = $&restarted_deep"
echo "deep_error_pct = $&error_deep"
echo "ready_fell = $&ready_fell"
echo "deep_ready_fell = $&ready_fell_deep"
.endc
.end
