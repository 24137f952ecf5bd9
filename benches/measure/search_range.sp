let vl = vdd_logic / 2

* RANGE AFTER EACH SEARCH
* The deck leaves a transient of two searches with v(done) and v(range).
* RANGE is read 1 us after each rise of DONE. A NaN or a level between the
* rails (an unknown logic output) leaves the figure unset, and its echo
* then fails, as does a search whose DONE never rose.
let range_valid = 0
let range_valid = (vecmin(abs(v(done)) lt 1e30) eq 1) and (vecmin(abs(v(range)) lt 1e30) eq 1)
if range_valid
  meas tran t_low when v(done)=$&vl rise=1
  meas tran t_high when v(done)=$&vl rise=2
  let t_low_read = t_low + 1u
  let t_high_read = t_high + 1u
  meas tran rl find v(range) at=$&t_low_read
  meas tran rh find v(range) at=$&t_high_read
  let low_level = vl
  let low_level = rl
  let high_level = vl
  let high_level = rh
  if (low_level lt (0.1 * vdd_logic)) or (low_level gt (0.9 * vdd_logic))
    let range_low = rl gt vl
  else
    echo "search_range: RANGE after the first search was not read at a logic level"
  end
  if (high_level lt (0.1 * vdd_logic)) or (high_level gt (0.9 * vdd_logic))
    let range_high = rh gt vl
  else
    echo "search_range: RANGE after the second search was not read at a logic level"
  end
else
  echo "search_range: v(done) or v(range) is missing or not finite, no figures"
end

echo "range_low = $&range_low"
echo "range_high = $&range_high"
