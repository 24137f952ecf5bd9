iq_reset bench: supply current after a reset in the middle of a calibration
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp

* SUPPLIES AND TESTER
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 2u 0 3u {vdd_logic})
Vtest vtest_source 0 PWL(0 0 3u 0 4u {vref_target})

* TESTER LOGIC INPUTS
* clock from 3.5 us, once VDDL is up, as in benches/lib/trim_request.sp
* TRIM rises at 6.2 us, and reset falls at 12.2 us, while the calibration
* clocks the latch with EN high. A field load of code 16 at 32.2 us then
* sets the field mode's idle state, against which the current after the
* reset is judged.
Vclk clk_in 0 PULSE(0 {vdd_logic} 3.5u 5n 5n 495n 1u)
Vrst rst_in 0 PWL(0 0 4.2u 0 4.21u {vdd_logic} 12.2u {vdd_logic} 12.21u 0 13.2u 0 13.21u {vdd_logic})
Vtrim trim_in 0 PWL(0 0 6.2u 0 6.21u {vdd_logic} 8.2u {vdd_logic} 8.21u 0)
Vload load_in 0 PWL(0 0 32.2u 0 32.21u {vdd_logic} 34.2u {vdd_logic} 34.21u 0)
Vcode4 code_in4 0 {vdd_logic}
Vcode3 code_in3 0 0
Vcode2 code_in2 0 0
Vcode1 code_in1 0 0
Vcode0 code_in0 0 0

.include benches/lib/transient.sp
.include benches/lib/solver.sp
.control
set num_threads=1
save i(Vdd) i(Vddl) v(xdut.en) v(xdut.clk)
tran 20n 48.5u 0 50n
.include benches/measure/iq_reset.sp
.endc
.end
