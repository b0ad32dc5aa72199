* ============================================================================
*  phase_margin.spice      phase margin from a closed-loop ratio
* ============================================================================
* Included after an .ac run that left the vector ratio = T = L/(1+L), the
* closed-loop response of a loop whose reference carries the drive. The loop
* gain is L = T/(1-T); the margin is read where |L| falls through 1.

.control
let loop      = ratio/(1 - ratio)
let magnitude = abs(loop)
let phase     = 180/pi*cph(loop)
let points    = length(magnitude)
let k = 0
while k < points - 1
  if magnitude[k] > 1
    if magnitude[k+1] <= 1
      let crossing = k
    end
  end
  let k = k + 1
end
if magnitude[0] <= 1
  echo "phase_margin: loop gain below 1 at the first frequency"
else
  if magnitude[points-1] > 1
    echo "phase_margin: loop gain above 1 at the last frequency"
  else
    let weight = ln(magnitude[crossing])/(ln(magnitude[crossing]) - ln(magnitude[crossing+1]))
    let phase_margin_deg = 180 + phase[crossing] + weight*(phase[crossing+1] - phase[crossing])
    echo "phase_margin_deg = $&phase_margin_deg"
  end
end
.endc
