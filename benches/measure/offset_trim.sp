* INPUT CHECK
* The deck leaves v(code), v(pad) and v(inn) of a DC sweep of the offset
* trim code, with the threshold as V(pad) - V(inn). Every code from 0 to 127
* must be a sweep point, once and in rising order, and every value finite.
* Points between codes are passed over. A failed check leaves the figures
* unset, and their echo then fails.
let trim_code = v(code)
let threshold = 1000 * (v(pad) - v(inn))
let trim_points = length(trim_code)
let trim_valid = (length(threshold) eq trim_points) and (vecmin(abs(trim_code) lt 1e30) eq 1)
let trim_valid = trim_valid and (vecmin(abs(threshold) lt 1e30) eq 1)

* THRESHOLD AT EACH CODE
* A step is th(k) - th(k+1), positive when a higher code lowers the threshold.
let next_code = 0
let step_largest = 0
let step_least = 1e30
let point = 0
while point < trim_points
  let here = trim_code[point]
  let nearest = floor(here + 0.5)
  if abs(here - nearest) lt 1e-6
    if nearest ne next_code
      let trim_valid = 0
    end
    let level = threshold[point]
    if next_code gt 0
      let step = previous - level
      if abs(step) gt step_largest
        let step_largest = abs(step)
      end
      if step lt step_least
        let step_least = step
      end
    end
    if next_code eq 0
      let level_code0 = level
    end
    if next_code eq 64
      let level_code64 = level
    end
    if next_code eq 127
      let level_code127 = level
    end
    let previous = level
    let next_code = next_code + 1
  end
  let point = point + 1
end

* RANGES
if trim_valid and (next_code eq 128)
  let th0 = level_code0
  let th64 = level_code64
  let th127 = level_code127
  let range_low = level_code0 - level_code64
  let range_high = level_code64 - level_code127
  let step_max = step_largest
  let step_min = step_least
else
  echo "offset_trim: the sweep does not hold codes 0 to 127 once each with finite thresholds, no figures"
end

echo "threshold_code0_mv = $&th0"
echo "threshold_code64_mv = $&th64"
echo "threshold_code127_mv = $&th127"
echo "range_low_mv = $&range_low"
echo "range_high_mv = $&range_high"
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
