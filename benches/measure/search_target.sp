* TESTER VOLTAGE BESIDE A HALF STEP
* Runs on the deck's operating point, which holds the half taps
* v(xdut.xladder.tap0h) to tap30h; half tap k lies between codes k and
* k + 1. VTEST goes 0.35 mV from the half tap nearest vref_target toward
* the target, so it stays near the chosen VREF, and the side (nearest code
* k + 1 above, k below) changes with the corner and the mismatch sample.
* A target beyond the end half taps takes the end one, whose outer code
* is then the nearest. Taps that are not finite or do not rise leave no
* placement. The expected code outlives the operating point's plot as
* the variable expected.
let place_valid = 0
let rising = 1
let nearest = -1
let best = 1e3
let previous = -1e3
let k = 0
while k < 31
  set half = "$&k"
  let v_half = v(xdut.xladder.tap{$half}h)
  let finite = 0
  let finite = abs(v_half) lt 1e30
  if finite
    if v_half le previous
      let rising = 0
    end
    if abs(v_half - vref_target) lt best
      let best = abs(v_half - vref_target)
      let nearest = k
    end
    let previous = v_half
  else
    let rising = 0
  end
  let k = k + 1
end
let place_valid = rising and (nearest ge 0)

if place_valid
  set half = "$&nearest"
  let half_tap_v = v(xdut.xladder.tap{$half}h)
  let side = 1
  if vref_target lt half_tap_v
    let side = -1
  end
  let vtest_level = half_tap_v + side * 0.35m
  let expected_code = nearest + (side gt 0)
  set expected = "$&expected_code"
else
  echo "search_target: the operating point's half taps are not finite and rising around the target, no tester voltage"
end

echo "half_tap_v = $&half_tap_v"
echo "vtest_v = $&vtest_level"
echo "expected_code = $&expected_code"
