* SUPPLY CURRENT BEFORE THE REQUEST AND AFTER THE RESET
* The deck leaves a transient to 36 us with i(Vdd), i(Vddl) and v(xdut.en):
* the logic idle without a code from 10 to 14 us, then a reset in the
* middle of a calibration. The figure is the current from both rails in
* the window from 28 to 36 us less that from 10 to 14 us. meas reads past
* the end of a short run without complaint, so the run must reach 36 us
* and every input must be finite.
let iq_valid = 0
let iq_valid = (time[length(time) - 1] ge 35.999u) and (vecmin(abs(i(Vdd)) lt 1e30) eq 1) and (vecmin(abs(i(Vddl)) lt 1e30) eq 1) and (vecmin(abs(v(xdut.en)) lt 1e30) eq 1)
if iq_valid
  meas tran idle_vdd avg i(Vdd) from=10u to=14u
  meas tran idle_vddl avg i(Vddl) from=10u to=14u
  meas tran after_vdd avg i(Vdd) from=28u to=36u
  meas tran after_vddl avg i(Vddl) from=28u to=36u
  meas tran en_after max v(xdut.en) from=28u to=36u
  let idle_ua = -(idle_vdd + idle_vddl) * 1e6
  let after_ua = -(after_vdd + after_vddl) * 1e6
  let added_ua = after_ua - idle_ua
  let en_high = en_after gt (vdd / 2)
else
  echo "iq_reset: the run is short, or an input vector is missing or not finite, no figures"
end

echo "idle_ua = $&idle_ua"
echo "after_reset_ua = $&after_ua"
echo "added_ua = $&added_ua"
echo "en_high = $&en_high"
