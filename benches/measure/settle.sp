* LAST ENTRY INTO 1% OF THE FINAL VALUE
* The deck leaves v(vref) of its start-up transient. A NaN lies outside no
* band and would read as settled, so the waveform must be finite.
let vref_final = v(vref)[length(v(vref)) - 1]
let settle_valid = 0
let settle_valid = vecmin(abs(v(vref)) lt 1e30) eq 1
if settle_valid
  let outside = abs(v(vref) - vref_final) gt (0.01 * vref_final)
  let settle_us = vecmax(time * outside) * 1e6
else
  echo "settle: v(vref) is missing or not finite, no figure"
end

echo "settle_us = $&settle_us"
