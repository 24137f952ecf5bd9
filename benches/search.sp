search bench: whole circuit trims VREF to the tester voltage
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp

* SUPPLIES AND TESTER
Vdd vdd 0 PWL(0 0 10u {vdd})
Vddl vddl 0 PWL(0 0 12u 0 14u {vdd_logic})
* tester voltage applied once VDD is up
Vtest vtest_source 0 PWL(0 0 11u 0 12u {vref_target})

* TESTER LOGIC INPUTS
Vclk clk_in 0 PULSE(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Vrst rst_in 0 PWL(0 0 15.2u 0 15.21u {vdd_logic})
Vtrim trim_in 0 PWL(0 0 16.2u 0 16.21u {vdd_logic} 18.2u {vdd_logic} 18.21u 0)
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
save v(vref) v(vtest_source) v(xdut.clk) v(done) v(range) v(code4) v(code3) v(code2) v(code1) v(code0)
let k = 0
while k < 32
  save v(xdut.xladder.tap$&k)
  let k = k + 1
end
save v(offset6) v(offset5) v(offset4) v(offset3) v(offset2) v(offset1) v(offset0)
tran 20n 62u 0 20n

* CURVE FOR THE DATASHEET
wrdata search_wave.txt v(vref) v(vtest_source) v(done)

* The offset calibration clocks the latch seven times ahead of the search.
let calibration_edges = 7
.include benches/measure/search.sp
.include benches/measure/search_residual.sp

* CALIBRATED OFFSET CODE
let offset_code = 0
let b = 6
while b ge 0
  meas tran level find v(offset$&b) at=$&t_meas
  let offset_code = 2 * offset_code + (level gt vl)
  let b = b - 1
end
echo "offset_code = $&offset_code"
.endc
.end
