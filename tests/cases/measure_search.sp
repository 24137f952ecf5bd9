measure_search test deck: five decisions, DONE at 40 us, code 22
* The comparator clock rises through VDD/2 at 20, 24, 28, 32 and 36 us
* (plus 0.5 ns). VREF sits at 0.900 V, moves to 0.910 V at 26 us, rises
* 0.5 mV for 100 ns after the second edge and dips 0.8 mV after the fourth.
* A 2 mV pulse 400 ns after the fifth edge lies outside the 300 ns window.
* At 44 us, 4 us after DONE, VREF is 0.8945 V against 0.890 V, and the
* result's tap 22 is at VREF.
* Ladder taps 4 mV apart, except 3 mV below code 22 and 5 mV above it.
.subckt measure_taps
Vtap0 tap0 0 0.8065
Vtap1 tap1 0 0.8105
Vtap2 tap2 0 0.8145
Vtap3 tap3 0 0.8185
Vtap4 tap4 0 0.8225
Vtap5 tap5 0 0.8265
Vtap6 tap6 0 0.8305
Vtap7 tap7 0 0.8345
Vtap8 tap8 0 0.8385
Vtap9 tap9 0 0.8425
Vtap10 tap10 0 0.8465
Vtap11 tap11 0 0.8505
Vtap12 tap12 0 0.8545
Vtap13 tap13 0 0.8585
Vtap14 tap14 0 0.8625
Vtap15 tap15 0 0.8665
Vtap16 tap16 0 0.8705
Vtap17 tap17 0 0.8745
Vtap18 tap18 0 0.8785
Vtap19 tap19 0 0.8825
Vtap20 tap20 0 0.8865
Vtap21 tap21 0 0.8915
Vtap22 tap22 0 0.8945
Vtap23 tap23 0 0.8995
Vtap24 tap24 0 0.9025
Vtap25 tap25 0 0.9065
Vtap26 tap26 0 0.9105
Vtap27 tap27 0 0.9145
Vtap28 tap28 0 0.9185
Vtap29 tap29 0 0.9225
Vtap30 tap30 0 0.9265
Vtap31 tap31 0 0.9305
.ends measure_taps
.subckt measure_dut
Xladder measure_taps
Vclk clk 0 PWL(0 0 20u 0 20.001u 3.3 21u 3.3 21.001u 0
+ 24u 0 24.001u 3.3 25u 3.3 25.001u 0 28u 0 28.001u 3.3 29u 3.3 29.001u 0
+ 32u 0 32.001u 3.3 33u 3.3 33.001u 0 36u 0 36.001u 3.3 37u 3.3 37.001u 0)
Rclk clk 0 1k
.ends measure_dut
Xdut measure_dut

Vref vref 0 PWL(0 0.9 24.1u 0.9 24.101u 0.9005 24.2u 0.9005 24.201u 0.9
+ 26u 0.9 26.5u 0.91 32.1u 0.91 32.101u 0.9092 32.2u 0.9092 32.201u 0.91
+ 36.4u 0.91 36.401u 0.912 36.5u 0.912 36.501u 0.91
+ 42u 0.91 42.1u 0.8945 46u 0.8945 46.1u 0.95)
Rvref vref 0 1k
Vtest vtest_source 0 PWL(0 0.890 46u 0.890 46.1u 0.95)
Rtest vtest_source 0 1k
Vdone done 0 PWL(0 0 40u 0 40.001u 1.2)
Rdone done 0 1k
Vrange range 0 PWL(0 0 46u 0 46.1u 1.2)
Rrange range 0 1k
Vcode4 code4 0 PWL(0 0 41u 0 41.1u 1.2)
Vcode3 code3 0 PWL(0 0 46u 0 46.1u 1.2)
Vcode2 code2 0 PWL(0 0 41u 0 41.1u 1.2)
Vcode1 code1 0 PWL(0 0 41u 0 41.1u 1.2 46u 1.2 46.1u 0)
Vcode0 code0 0 0
Rcode4 code4 0 1k
Rcode3 code3 0 1k
Rcode2 code2 0 1k
Rcode1 code1 0 1k
Rcode0 code0 0 1k
.csparam vdd = 3.3
.csparam vdd_logic = 1.2

.control
set num_threads=1
save v(vref) v(vtest_source) v(xdut.clk) v(done) v(range) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xladder.tap0) v(xdut.xladder.tap1) v(xdut.xladder.tap2) v(xdut.xladder.tap3) v(xdut.xladder.tap4) v(xdut.xladder.tap5) v(xdut.xladder.tap6) v(xdut.xladder.tap7) v(xdut.xladder.tap8) v(xdut.xladder.tap9) v(xdut.xladder.tap10) v(xdut.xladder.tap11) v(xdut.xladder.tap12) v(xdut.xladder.tap13) v(xdut.xladder.tap14) v(xdut.xladder.tap15) v(xdut.xladder.tap16) v(xdut.xladder.tap17) v(xdut.xladder.tap18) v(xdut.xladder.tap19) v(xdut.xladder.tap20) v(xdut.xladder.tap21) v(xdut.xladder.tap22) v(xdut.xladder.tap23) v(xdut.xladder.tap24) v(xdut.xladder.tap25) v(xdut.xladder.tap26) v(xdut.xladder.tap27) v(xdut.xladder.tap28) v(xdut.xladder.tap29) v(xdut.xladder.tap30) v(xdut.xladder.tap31)
tran 10n 52u 0 10n
let calibration_edges = 0
let expected_code = 22
.include benches/measure/search.sp
.include benches/measure/search_residual.sp
.endc
.end
