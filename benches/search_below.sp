search_below bench: a tester voltage below code 0 raises RANGE
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp

* SUPPLIES, TESTER AND LOGIC INPUTS
* 20% below the target lies outside the span of the codes at every corner
* (code 0 and code 31 sit near -7.5% and +7.5% of code 16).
.param vtest_level = {0.8*vref_target}
.include benches/lib/trim_request.sp
Vrst rst_in 0 PWL(0 0 4.2u 0 4.21u {vdd_logic})

.include benches/lib/transient.sp
.include benches/lib/solver.sp
* as in the search bench (doc/notes/search-time.md)
.options reltol=1e-3
.control
set num_threads=1
save v(done) v(range)
tran 20n 48u 0 20n
.include benches/measure/search_range.sp
.endc
.end
