* DOUBLE INJECTION
* The deck's first AC run injects voltage through Vloop (plot ac1) and its
* second injects current at NG (plot ac2), over the same frequencies. Their
* difference is T/(1+T) for the loaded loop. vecmax passes over a NaN, and
* runs of unequal length would be subtracted point by point, so both are
* checked first. A failed check leaves the figures unset, and their echo
* then fails.
let loop_valid = 0
let loop_valid = (length(ac1.v(ng)) eq length(ac2.vloop#branch)) and (vecmax(abs(ac1.frequency - ac2.frequency)) eq 0)
if loop_valid
  let ratio = ac1.v(ng) - ac2.vloop#branch
  let loop_gain = ratio / (1 - ratio)
  let loop_valid = 0
  let loop_valid = vecmin(abs(loop_gain) lt 1e30) eq 1
end
if loop_valid
  let gain_peak = vecmax(abs(loop_gain))
  let gain_margin = -20 * log10(gain_peak)
  let gain_dc = real(loop_gain[0])
else
  echo "loop: the two AC runs are missing, differ in frequency or are not finite, no figures"
end

echo "loop_gain_dc = $&gain_dc"
echo "gain_margin_db = $&gain_margin"
