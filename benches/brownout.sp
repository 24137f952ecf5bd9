brownout bench: a loaded code survives a dip of VDD to 2.0 V with VDDL up
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp

* The core may or may not restart in this dip; both are printed.
.param dip_level = 2.0
.include benches/lib/field_load.sp

.include benches/lib/transient.sp
.include benches/lib/solver.sp
.control
set num_threads=1
save v(vref) v(xdut.por) v(ready) v(valid) v(xdut.xladder.tap5)
tran 20n 83u 0 50n
.include benches/measure/brownout.sp
.endc
.end
