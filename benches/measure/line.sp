* SHIFT OF EACH SWEEP
* The deck lists in line_sweeps the plots of its DC sweeps of VDD at codes
* 0, 16 and 31, in that order. Each span is taken against VREF at the 3.3 V
* point, which is looked up on the sweep rather than indexed. A sweep that
* is missing, lacks 3.3 V or holds a NaN leaves the figures unset, and
* their echo then fails. The shifts are kept in the const plot, which every
* sweep's plot can reach.
setplot const
let shift = vector(3) * 0 - 1
let sweeps_found = 0
foreach sweep_plot $line_sweeps
  setplot $sweep_plot
  unlet supply vsweep
  let supply = "v-sweep"
  let vsweep = v(vref)
  let nominal = -1
  let points = 0
  let k = 0
  while k lt length(supply)
    if abs(supply[k] - 3.3) lt 1e-6
      let nominal = k
      let points = points + 1
    end
    let k = k + 1
  end
  let sweep_valid = 0
  let sweep_valid = (points eq 1) and (length(vsweep) eq length(supply)) and (vecmin(abs(vsweep) lt 1e30) eq 1)
  if sweep_valid and (sweeps_found lt 3)
    let vnom = vsweep[nominal]
    let shift[sweeps_found] = (vecmax(vsweep) - vecmin(vsweep)) / vnom * 100
  end
  let sweeps_found = sweeps_found + 1
end

* WORST CODE
if (sweeps_found eq 3) and (vecmin(shift ge 0) eq 1)
  let shift0 = shift[0]
  let shift16 = shift[1]
  let shift31 = shift[2]
  let worst = vecmax(shift)
else
  echo "line: no figures, three sweeps are needed, each finite and through 3.3 V"
end

echo "shift_code0_pct = $&shift0"
echo "shift_code16_pct = $&shift16"
echo "shift_code31_pct = $&shift31"
echo "shift_pct = $&worst"
