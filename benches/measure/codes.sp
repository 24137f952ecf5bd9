* INPUT CHECK
* The deck leaves v(vref) of a DC sweep over codes 0 to 31. An index past
* the end of a vector only warns, and vecmax passes over a NaN, so a short
* sweep or a NaN must be caught here. A failed check leaves the figures
* unset, and their echo then fails.
let vcode = v(vref)
let codes_valid = 0
let codes_valid = (length(vcode) eq 32) and (vecmin(abs(vcode) lt 1e30) eq 1)
if codes_valid

  * STEPS
  let step = (vcode[1,31] - vcode[0,30]) / vcode[0,30] * 100
  let step_max = vecmax(step)
  let step_min = vecmin(step)
  let v0 = vcode[0]
  let v16 = vcode[16]
  let v31 = vcode[31]

  * COVERAGE
  * Lesser distance of the code span's ends from the chosen VREF, as a share
  * of the chosen VREF; the trim_coverage definition when run at 27 C, 3.3 V.
  let below = (vref_target - v0) / vref_target * 100
  let above = (v31 - vref_target) / vref_target * 100
  let cover = below
  if above lt below
    let cover = above
  end
else
  echo "codes: v(vref) is not 32 finite values, no figures"
end

echo "vref_code0 = $&v0"
echo "vref_code16 = $&v16"
echo "vref_code31 = $&v31"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "cover_margin_pct = $&cover"
