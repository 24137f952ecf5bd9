let vl = vdd_logic / 2

* RANGE AFTER THE SEARCH
* The deck leaves a transient of one search with v(done) and v(range).
* RANGE is read 1 us after DONE rises. A NaN or a level between the rails
* (an unknown logic output) leaves the figure unset, and its echo then
* fails, as does a search whose DONE never rose or a run that ends before
* the read.
let range_valid = 0
let range_valid = (vecmin(abs(v(done)) lt 1e30) eq 1) and (vecmin(abs(v(range)) lt 1e30) eq 1)
if range_valid
  meas tran t_done when v(done)=$&vl rise=1
  let t_read = t_done + 1u
  if time[length(time) - 1] lt t_read
    unlet t_read
    echo "search_range: the run ends less than 1 us after DONE"
  end
  meas tran level find v(range) at=$&t_read
  let read_level = vl
  let read_level = level
  if (read_level lt (0.1 * vdd_logic)) or (read_level gt (0.9 * vdd_logic))
    let range_flag = level gt vl
  else
    echo "search_range: RANGE after the search was not read at a logic level"
  end
else
  echo "search_range: v(done) or v(range) is missing or not finite, no figure"
end

echo "range = $&range_flag"
