measure_brownout test deck: a loaded code, a shallow dip and a deep drop
* At 45 us VREF is 0.8500 V against 0.8505 V at the code-5 tap, at 178 us
* 0.8510 V and at 330 us 0.8493 V. POR peaks at 1.5 V in the dip window
* (50 to 100 us) and at 0.8 V in the drop window (180 to 230 us); READY
* falls to 1.0 V and to 0.2 V. Pulses at 110 us and 240 us lie outside both
* windows.
.subckt measure_ladder
Vtap5 tap5 0 PWL(0 0.8505 100u 0.8505 101u 0.86)
Rtap5 tap5 0 1k
.ends measure_ladder
.subckt measure_dut
Xladder measure_ladder
Vpor por 0 PWL(0 0 60u 0 61u 1.5 62u 1.5 63u 0 110u 0 111u 2.0 112u 2.0 113u 0
+ 190u 0 191u 0.8 192u 0.8 193u 0 240u 0 241u 2.0 242u 2.0 243u 0)
Rpor por 0 1k
.ends measure_dut
Xdut measure_dut

Vref vref 0 PWL(0 0 10u 0.85 170u 0.85 175u 0.851 300u 0.851 320u 0.8493)
Rvref vref 0 1k
Vready ready 0 PWL(0 1.2 60u 1.2 61u 1.0 62u 1.0 63u 1.2 110u 1.2 111u 0 112u 0 113u 1.2
+ 190u 1.2 191u 0.2 192u 0.2 193u 1.2 240u 1.2 241u 0 242u 0 243u 1.2)
Rready ready 0 1k

.control
set num_threads=1
save v(vref) v(xdut.por) v(ready) v(xdut.xladder.tap5)
tran 50n 330u 0 50n
.include benches/measure/brownout.sp
.endc
.end
