* NOISE IN THE COMPARATOR'S BAND
* Runs in the plot of a noise spectrum (onoise_spectrum against frequency),
* after the deck sets band_pole_hz in that plot. The output density is
* weighted by one pole at band_pole_hz and integrated by trapezoids over the
* analysis range. A missing or non-finite spectrum leaves the figure unset,
* and its echo then fails.
let band_valid = 0
let band_valid = (vecmin(abs(onoise_spectrum) lt 1e30) eq 1) and (length(frequency) gt 1) and (band_pole_hz gt 0)
if band_valid
  let f = real(frequency)
  let ratio = f / band_pole_hz
  let density = onoise_spectrum * onoise_spectrum / (1 + ratio * ratio)
  let power = 0
  let k = 1
  while k < length(f)
    let power = power + 0.5 * (density[k] + density[k - 1]) * (f[k] - f[k - 1])
    let k = k + 1
  end
  let band_noise_mv = sqrt(power) * 1000
else
  echo "band_noise: no finite noise spectrum, no figure"
end

echo "band_noise_mv = $&band_noise_mv"
