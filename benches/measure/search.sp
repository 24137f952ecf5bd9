let vl = vdd_logic / 2
let vmid = vdd / 2

* INPUT CHECK
* The deck leaves a transient of the search with v(vref), v(vtest_source),
* v(xdut.clk), v(done), v(range) and v(code4) to v(code0). meas and the
* comparisons pass over a NaN, so every input must be finite. A failed
* check leaves the figures unset, and their echo then fails.
let search_valid = 0
let search_valid = (vecmin(abs(v(vref)) lt 1e30) eq 1) and (vecmin(abs(v(vtest_source)) lt 1e30) eq 1) and (vecmin(abs(v(xdut.clk)) lt 1e30) eq 1)
let flags_valid = 0
let flags_valid = (vecmin(abs(v(done)) lt 1e30) eq 1) and (vecmin(abs(v(range)) lt 1e30) eq 1)
let bits_valid = 0
let bits_valid = (vecmin(abs(v(code4)) lt 1e30) eq 1) and (vecmin(abs(v(code3)) lt 1e30) eq 1) and (vecmin(abs(v(code2)) lt 1e30) eq 1) and (vecmin(abs(v(code1)) lt 1e30) eq 1) and (vecmin(abs(v(code0)) lt 1e30) eq 1)
if search_valid and flags_valid and bits_valid

  * RESULT, 4 us after DONE
  * meas reads past the end of a short run without complaint, so the run
  * must reach that instant.
  meas tran t_done when v(done)=$&vl rise=1
  let t_meas = t_done + 4u
  if time[length(time) - 1] lt t_meas
    unlet t_done t_meas
    echo "search: the run ends less than 4 us after DONE, no figures"
  end
  meas tran vref_final find v(vref) at=$&t_meas
  meas tran vtest_final find v(vtest_source) at=$&t_meas
  let error = abs(vref_final - vtest_final) / vtest_final * 100
  meas tran c4 find v(code4) at=$&t_meas
  meas tran c3 find v(code3) at=$&t_meas
  meas tran c2 find v(code2) at=$&t_meas
  meas tran c1 find v(code1) at=$&t_meas
  meas tran c0 find v(code0) at=$&t_meas
  meas tran rng find v(range) at=$&t_meas

  * A flag between the rails (an unknown logic output) has no value, nor
  * has one whose meas failed.
  let levels = vector(6) * 0 + vl
  let levels[0] = c4
  let levels[1] = c3
  let levels[2] = c2
  let levels[3] = c1
  let levels[4] = c0
  let levels[5] = rng
  let levels_valid = 0
  let levels_valid = vecmin((levels lt (0.1 * vdd_logic)) or (levels gt (0.9 * vdd_logic))) eq 1
  if levels_valid
    let result_code = 16 * (c4 gt vl) + 8 * (c3 gt vl) + 4 * (c2 gt vl) + 2 * (c1 gt vl) + (c0 gt vl)
    let range_flag = rng gt vl
  else
    echo "search: a code bit or RANGE is not at a logic level after DONE, no code"
  end

  * SETTLING FROM DONE
  * EN's fall after DONE kicks PG, and every tap follows for microseconds:
  * the time from DONE until VREF last leaves 0.1% of its value 4 us after
  * DONE, zero when it never does.
  let outside = (time ge t_done) and (time le t_meas) and (abs(v(vref) - vref_final) gt (0.001 * vref_final))
  let settle_done_us = (vecmax(time * outside) - t_done) * 1e6
  if settle_done_us lt 0
    let settle_done_us = 0
  end

  * KICK AT EACH DECISION
  * VREF 5 ns ahead of each comparator clock edge of the search against its
  * extremes in the 300 ns that follow. The deck gives calibration_edges,
  * the clock edges of the offset calibration ahead of the search, which
  * are skipped: both comparator inputs sit on the tap then, so a kick
  * moves them alike. A failed meas keeps an earlier value, so each edge
  * starts from cleared vectors and counts only when all of them came.
  let kick = 0
  let edges = 0
  let n = calibration_edges + 1
  while n le calibration_edges + 5
    unlet t_edge t_before t_after v_before v_high v_low k_up k_down
    meas tran t_edge when v(xdut.clk)=$&vmid rise=$&n
    let t_before = t_edge - 5n
    let t_after = t_edge + 300n
    meas tran v_before find v(vref) at=$&t_before
    meas tran v_high max v(vref) from=$&t_edge to=$&t_after
    meas tran v_low min v(vref) from=$&t_edge to=$&t_after
    let k_up = abs(v_high - v_before)
    let k_down = abs(v_before - v_low)
    let edge_valid = 0
    let edge_valid = (k_up ge 0) and (k_down ge 0)
    if edge_valid
      if k_up gt kick
        let kick = k_up
      end
      if k_down gt kick
        let kick = k_down
      end
      let edges = edges + 1
    end
    let n = n + 1
  end
  if edges eq 5
    let kick_mv = kick * 1000
  else
    echo "search: fewer than five decisions measured, no kick"
  end
  let t_done_us = t_done * 1e6
else
  echo "search: an input vector is missing or not finite, no figures"
end

echo "t_done_us = $&t_done_us"
echo "settle_done_us = $&settle_done_us"
echo "vref_v = $&vref_final"
echo "error_pct = $&error"
echo "code = $&result_code"
echo "range = $&range_flag"
echo "kick_mv = $&kick_mv"
