* RESIDUAL BEYOND HALF THE LOCAL STEP
* Runs after benches/measure/search.sp, whose code, VREF and VTEST 4 us
* after DONE it takes, and needs v(xdut.xladder.tap0) to tap31 saved. The
* taps and VTEST are read 5 ns before the last decision edge, where the
* comparator judged them, because EN's fall after DONE kicks PG and moves
* every tap for microseconds. The local step is the one from the result
* toward VTEST; at code 0 or 31 with VTEST outside the span it is the step
* inside it. The taps carry no current through the tree, so the result's
* own tap must equal VREF 4 us after DONE, or the code was misread. The
* deck gives expected_code, the code nearest its tester voltage.
let residual_valid = 0
let residual_valid = (result_code ge 0) and (result_code le 31) and (abs(vref_final) lt 1e30)
if residual_valid
  unlet t_last v_here v_next v_test v_result
  meas tran t_last when v(xdut.clk)=$&vmid rise=last
  let t_read = t_last - 5n
  let code_here = result_code
  meas tran v_test find v(vtest_source) at=$&t_read
  meas tran v_here find v(xdut.xladder.tap$&code_here) at=$&t_read
  let code_next = result_code + 1
  if v_test lt v_here
    let code_next = result_code - 1
  end
  if code_next lt 0
    let code_next = 1
  end
  if code_next gt 31
    let code_next = 30
  end
  meas tran v_next find v(xdut.xladder.tap$&code_next) at=$&t_read
  meas tran v_result find v(xdut.xladder.tap$&code_here) at=$&t_meas
  let taps_valid = 0
  let taps_valid = (t_read gt 0) and (abs(v_test) lt 1e30) and (abs(v_here) lt 1e30) and (abs(v_next) lt 1e30) and (abs(v_result) lt 1e30)
  if taps_valid
    if abs(v_result - vref_final) lt 0.2m
      let local_step_mv = abs(v_next - v_here) * 1000
      let residual_mv = abs(v_here - v_test) * 1000 - local_step_mv / 2
      let code_miss = abs(result_code - expected_code)
    else
      echo "search_residual: the result's tap is not at VREF, the code was misread"
    end
  else
    echo "search_residual: the last decision edge, VTEST or a tap next to the result is missing, no residual"
  end
else
  echo "search_residual: no code or VREF from the search, no residual"
end

echo "local_step_mv = $&local_step_mv"
echo "residual_mv = $&residual_mv"
echo "code_miss = $&code_miss"
