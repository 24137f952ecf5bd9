measure_startup test deck: VREF ramps to 1 V and leaves the 1% band once
* The operating point sees the DC value, the conducting reference.
Vref vref 0 DC 0.995 PWL(0 0 9.9u 0.98 9.9001u 1.0 50u 1.0 50.001u 0.97 52u 0.97 52.001u 1.0 300u 1.0)
Rload vref 0 1k
.csparam vref_target = 0.890

.control
set num_threads=1
save v(vref)
op
tran 10n 300u 0 10n
set final_error_name = final_error_pct
.include benches/measure/settle.sp
.include benches/measure/startup_final.sp
.endc
.end
