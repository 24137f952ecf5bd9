* INPUT CHECK
* The deck leaves a transient to 330 us with v(vref), v(xdut.por), v(ready)
* and v(xdut.xladder.tap5): the field load by 45 us, the 2.0 V dip from
* 50 us and the 0.3 V drop from 180 us. meas reads a window past the end of
* a short run without complaint and passes over a NaN, so the run must
* reach 330 us and every input must be finite. A failed check leaves the
* figures unset, and their echo then fails.
let brownout_valid = 0
let brownout_valid = (time[length(time) - 1] ge 329.999u) and (vecmin(abs(v(vref)) lt 1e30) eq 1) and (vecmin(abs(v(xdut.por)) lt 1e30) eq 1) and (vecmin(abs(v(ready)) lt 1e30) eq 1) and (vecmin(abs(v(xdut.xladder.tap5)) lt 1e30) eq 1)
if brownout_valid
  meas tran vref_loaded find v(vref) at=45u

  * LOADED CODE
  * VREF after the load against the code-5 tap of the ladder at the same
  * instant, so a part whose field load never reached the level shifters
  * (VREF still at the code-16 tap) fails before any dip.
  meas tran vtap5 find v(xdut.xladder.tap5) at=45u
  let error_loaded = abs(vref_loaded - vtap5) / vtap5 * 100

  * RECOVERY AND RESTART
  meas tran vref_after find v(vref) at=178u
  meas tran vref_deep find v(vref) at=330u
  meas tran por_dip max v(xdut.por) from=50u to=100u
  meas tran por_deep max v(xdut.por) from=180u to=230u
  meas tran ready_dip min v(ready) from=50u to=100u
  meas tran ready_deep min v(ready) from=180u to=230u
  let error = abs(vref_after - vref_loaded) / vref_loaded * 100
  let error_deep = abs(vref_deep - vref_loaded) / vref_loaded * 100
  let restarted = por_dip gt 1.0
  let restarted_deep = por_deep gt 1.0
  let ready_fell = ready_dip lt 0.6
  let ready_fell_deep = ready_deep lt 0.6
else
  echo "brownout: the run is short, or an input vector is missing or not finite, no figures"
end

echo "vref_loaded_v = $&vref_loaded"
echo "vref_tap5_v = $&vtap5"
echo "loaded_error_pct = $&error_loaded"
echo "core_restarted = $&restarted"
echo "error_pct = $&error"
echo "deep_restarted = $&restarted_deep"
echo "deep_error_pct = $&error_deep"
echo "ready_fell = $&ready_fell"
echo "deep_ready_fell = $&ready_fell_deep"
