let vl = vdd_logic / 2

* INPUT CHECK
* The deck leaves a transient past 82 us with v(vref), v(xdut.por), v(ready),
* v(valid) and v(xdut.xladder.tap5): the field load by 19 us, a dip of VDD
* from 20 to 42 us, and 40 us of recovery. meas reads a window past the
* end of a short run without complaint and passes over a NaN, so the run
* must pass 82 us and every input must be finite. A failed check leaves
* the figures unset, and their echo then fails.
let brownout_valid = 0
let brownout_valid = (time[length(time) - 1] gt 82.01u) and (vecmin(abs(v(vref)) lt 1e30) eq 1) and (vecmin(abs(v(xdut.por)) lt 1e30) eq 1) and (vecmin(abs(v(ready)) lt 1e30) eq 1) and (vecmin(abs(v(valid)) lt 1e30) eq 1) and (vecmin(abs(v(xdut.xladder.tap5)) lt 1e30) eq 1)
if brownout_valid
  meas tran vref_loaded find v(vref) at=19u

  * LOADED CODE
  * VREF after the load against the code-5 tap of the ladder at the same
  * instant, so a part whose field load never reached the level shifters
  * (VREF still at the code-16 tap) fails before any dip.
  meas tran vtap5 find v(xdut.xladder.tap5) at=19u
  let error_loaded = abs(vref_loaded - vtap5) / vtap5 * 100

  * SETTLING FROM VALID
  * The time from VALID's rise until VREF last leaves 0.1% of its value at
  * 19 us, zero when it never does after VALID.
  meas tran t_valid when v(valid)=$&vl rise=1
  let outside = (time ge t_valid) and (time le 19u) and (abs(v(vref) - vref_loaded) gt (0.001 * vref_loaded))
  let settle_valid_us = (vecmax(time * outside) - t_valid) * 1e6
  if settle_valid_us lt 0
    let settle_valid_us = 0
  end

  * RECOVERY AND RESTART
  meas tran vref_after find v(vref) at=82u
  meas tran por_dip max v(xdut.por) from=20u to=62u
  meas tran ready_dip min v(ready) from=20u to=62u
  let error = abs(vref_after - vref_loaded) / vref_loaded * 100
  let restarted = por_dip gt 1.0
  let ready_fell = ready_dip lt 0.6
else
  echo "brownout: the run is short, or an input vector is missing or not finite, no figures"
end

echo "vref_loaded_v = $&vref_loaded"
echo "vref_tap5_v = $&vtap5"
echo "loaded_error_pct = $&error_loaded"
echo "settle_valid_us = $&settle_valid_us"
echo "restarted = $&restarted"
echo "error_pct = $&error"
echo "ready_fell = $&ready_fell"
