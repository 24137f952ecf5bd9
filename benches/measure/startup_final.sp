* CONDUCTING REFERENCE
* The deck's first analysis is an operating point started from the
* conducting state (plot op1), the code-16 value, and its last one the
* start-up transient. A run that ends elsewhere has stayed in the
* zero-current state. The deck names the figure in final_error_name.
let vref_conducting = op1.v(vref)
let vref_final = v(vref)[length(v(vref)) - 1]
let final_valid = 0
let final_valid = (abs(vref_conducting) lt 1e30) and (length(time) gt 1) and (vecmin(abs(v(vref)) lt 1e30) eq 1)
if final_valid
  let final_error = abs(vref_final - vref_conducting) / vref_conducting * 100
  if vref_conducting lt (0.8 * vref_target)
    let final_error = 100
  end
else
  echo "startup: the operating point or v(vref) is missing or not finite, no figure"
end

echo "vref_conducting_v = $&vref_conducting"
echo "vref_final_v = $&vref_final"
echo "$final_error_name = $&final_error"
