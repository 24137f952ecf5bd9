* RESIDUAL BEYOND HALF THE LOCAL STEP
* Runs after benches/measure/search.sp, whose code, VREF and VTEST 4 us
* after DONE it takes, and needs v(xdut.xladder.tap0) to tap31 saved. The
* local step is the one from the result toward VTEST, from the same run's
* taps at the same instant; at code 0 or 31 with VTEST outside the span it
* is the step inside it. The taps carry no current through the tree, so
* the result's own tap must equal VREF, or the code was misread.
let residual_valid = 0
let residual_valid = (result_code ge 0) and (result_code le 31) and (abs(vref_final) lt 1e30) and (abs(vtest_final) lt 1e30)
if residual_valid
  let code_here = result_code
  let code_next = result_code + 1
  if vtest_final lt vref_final
    let code_next = result_code - 1
  end
  if code_next lt 0
    let code_next = 1
  end
  if code_next gt 31
    let code_next = 30
  end
  unlet v_here v_next
  meas tran v_here find v(xdut.xladder.tap$&code_here) at=$&t_meas
  meas tran v_next find v(xdut.xladder.tap$&code_next) at=$&t_meas
  let taps_valid = 0
  let taps_valid = (abs(v_here) lt 1e30) and (abs(v_next) lt 1e30)
  if taps_valid
    if abs(v_here - vref_final) lt 0.2m
      let local_step_mv = abs(v_next - v_here) * 1000
      let residual_mv = abs(vref_final - vtest_final) * 1000 - local_step_mv / 2
    else
      echo "search_residual: the result's tap is not at VREF, the code was misread"
    end
  else
    echo "search_residual: a tap next to the result is missing, no residual"
  end
else
  echo "search_residual: no code or VREF from the search, no residual"
end

echo "local_step_mv = $&local_step_mv"
echo "residual_mv = $&residual_mv"
