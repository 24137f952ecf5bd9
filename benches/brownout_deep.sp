brownout_deep bench: a loaded code returns after VDD drops to 0.3 V with VDDL up
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp

* The drop stops the core and can lose the level shifters' state, so READY
* must fall and the logic drive its code again once the core is back. POR
* need not rise (at fast_hot it stays below 1 V), so restarted is printed
* only.
.param dip_level = 0.3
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
