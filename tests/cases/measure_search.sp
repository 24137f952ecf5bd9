measure_search test deck: five decisions, DONE at 40 us, code 22
* The comparator clock rises through VDD/2 at 20, 24, 28, 32 and 36 us
* (plus 0.5 ns). VREF sits at 0.900 V, moves to 0.910 V at 26 us, rises
* 0.5 mV for 100 ns after the second edge and dips 0.8 mV after the fourth.
* A 2 mV pulse 400 ns after the fifth edge lies outside the 300 ns window.
* At 44 us, 4 us after DONE, VREF is 0.8945 V against 0.890 V.
.subckt measure_dut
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
save v(vref) v(vtest_source) v(xdut.clk) v(done) v(range) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 52u 0 10n
.include benches/measure/search.sp
.endc
.end
