measure_brownout test deck: a loaded code and one dip
* VALID rises at 10 us. VREF comes down from 0.8600 V and enters 0.1% of
* its value at 19 us (0.8500 V, against 0.8505 V at the code-5 tap) at
* 12.6 us, and is 0.8510 V at 82 us. POR peaks at 1.5 V and READY falls to
* 1.0 V in the dip window (20 to 62 us); pulses at 70 us lie outside it.
.subckt measure_ladder
Vtap5 tap5 0 PWL(0 0.8505 40u 0.8505 41u 0.86)
Rtap5 tap5 0 1k
.ends measure_ladder
.subckt measure_dut
Xladder measure_ladder
Vpor por 0 PWL(0 0 30u 0 31u 1.5 32u 1.5 33u 0 70u 0 71u 2.0 72u 2.0 73u 0)
Rpor por 0 1k
.ends measure_dut
Xdut measure_dut

Vref vref 0 PWL(0 0 9u 0.86 10u 0.86 13u 0.85 60u 0.85 65u 0.851)
Rvref vref 0 1k
Vready ready 0 PWL(0 1.2 30u 1.2 31u 1.0 32u 1.0 33u 1.2 70u 1.2 71u 0 72u 0 73u 1.2)
Rready ready 0 1k
Vvalid valid 0 PWL(0 0 10u 0 10.001u 1.2)
Rvalid valid 0 1k
.csparam vdd_logic = 1.2

.control
set num_threads=1
save v(vref) v(xdut.por) v(ready) v(valid) v(xdut.xladder.tap5)
tran 50n 83u 0 50n
.include benches/measure/brownout.sp
.endc
.end
