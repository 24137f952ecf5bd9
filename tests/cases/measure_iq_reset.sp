measure_iq_reset test deck: 21.5 uA after the reset, 14 uA after the load
* VDD's load is 20 uA from 24 to 32 us and 13.5 uA from 40 to 48 us, with
* a 1 mA spike at 36 us between the windows; VDDL's is 1.5 uA then 0.5 uA.
* EN is low in the window after the reset.
.subckt measure_dut
Ven en 0 PWL(0 0 16u 0 16.1u 3.3 17u 3.3 17.1u 0)
Ren en 0 1k
.ends measure_dut
Xdut measure_dut
Vdd vdd 0 3.3
Vddl vddl 0 1.2
Iload vdd 0 PWL(0 0 20u 20u 32u 20u 33u 13.5u 36u 13.5u 36.01u 1m 36.1u 1m 36.11u 13.5u 50u 13.5u)
Iloadl vddl 0 PWL(0 0 20u 1.5u 32u 1.5u 33u 0.5u 50u 0.5u)
.csparam vdd = 3.3

.control
set num_threads=1
save i(Vdd) i(Vddl) v(xdut.en)
tran 50n 50u 0 50n
.include benches/measure/iq_reset.sp
.endc
.end
