* SUPPLY CURRENT AFTER THE RESET AND AFTER A FIELD LOAD
* The deck leaves a transient past 48 us with i(Vdd), i(Vddl) and
* v(xdut.en): a reset in the middle of a calibration, then a field load
* from 32 us. The figure is the current from both rails from 24 to 32 us
* less that from 40 to 48 us, in the field mode's idle state. meas reads
* past the end of a short run without complaint, so the run must pass
* 48 us and every input must be finite.
let iq_valid = 0
let iq_valid = (time[length(time) - 1] gt 48.01u) and (vecmin(abs(i(Vdd)) lt 1e30) eq 1) and (vecmin(abs(i(Vddl)) lt 1e30) eq 1) and (vecmin(abs(v(xdut.en)) lt 1e30) eq 1)
if iq_valid
  meas tran reset_vdd avg i(Vdd) from=24u to=32u
  meas tran reset_vddl avg i(Vddl) from=24u to=32u
  meas tran idle_vdd avg i(Vdd) from=40u to=48u
  meas tran idle_vddl avg i(Vddl) from=40u to=48u
  meas tran en_after max v(xdut.en) from=24u to=32u
  let after_ua = -(reset_vdd + reset_vddl) * 1e6
  let idle_ua = -(idle_vdd + idle_vddl) * 1e6
  let added_ua = after_ua - idle_ua
  let en_high = en_after gt (vdd / 2)
else
  echo "iq_reset: the run is short, or an input vector is missing or not finite, no figures"
end

echo "after_reset_ua = $&after_ua"
echo "idle_ua = $&idle_ua"
echo "added_ua = $&added_ua"
echo "en_high = $&en_high"
