search bench: whole circuit trims VREF to a tester voltage beside a half step
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp
.include benches/lib/nodeset.sp

* SUPPLIES, TESTER AND LOGIC INPUTS
* The control block moves VTEST next to a half step once the operating
* point has given the taps.
.param vtest_level = {vref_target}
.include benches/lib/trim_request.sp
Vrst rst_in 0 PWL(0 0 4.2u 0 4.21u {vdd_logic})

.include benches/lib/transient.sp
.include benches/lib/solver.sp
* The search's figures agree within 1 uV of VREF with the default reltol
* and with 1e-4, and the run takes half the time (doc/notes/search-time.md).
.options reltol=1e-3
.control
set num_threads=1

* TAPS AT THE OPERATING POINT
* The tap tree's inner nodes hang on leakage alone in DC, so the operating
* point takes the node shunts of the DC benches (benches/lib/shunt.sp),
* and the transient does not.
option rshunt=1e12
op
option rshunt=1e30
.include benches/measure/search_target.sp

if place_valid
  alter @Vtest[pwl] = [ 0 0 3u 0 4u $&vtest_level ]
  save v(vref) v(vtest_source) v(xdut.clk) v(done) v(range) v(code4) v(code3) v(code2) v(code1) v(code0)
  let k = 0
  while k < 32
    save v(xdut.xladder.tap$&k)
    let k = k + 1
  end
  save v(offset6) v(offset5) v(offset4) v(offset3) v(offset2) v(offset1) v(offset0)
  tran 20n 47u 0 20n

  * CURVE FOR THE DATASHEET
  wrdata search_wave.txt v(vref) v(vtest_source) v(done)

  * The offset calibration clocks the latch seven times ahead of the search.
  let calibration_edges = 7
  let expected_code = $expected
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
end
.endc
.end
