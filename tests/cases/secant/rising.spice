* frequency rising as IBIAS^0.8, below and above the target at IBIAS_nom
V1 a 0 1
R1 a 0 1
.control
op
set numdgt=10
set secant_target = 403.5e6
set secant_tolerance = 50e3
set secant_low = 0.7764e-6
set secant_nominal = 0.9404e-6
set secant_high = 1.204e-6
set secant_runs = 5

source $ROOT/design/common/secant.spice
let run = 0
while secant_done eq 0
  let run = run + 1
  echo up_bias$&run = $&secant_bias
  let secant_hz = 403.5e6 * (secant_bias / 1e-6)^0.8
  source $ROOT/design/common/secant.spice
end
let up_met = secant_met
let up_count = secant_count
let up_bias = secant_bias
let up_hz = secant_found_hz
let up_first_hz = secant_first_hz
print up_met up_count up_bias up_hz up_first_hz

source $ROOT/design/common/secant.spice
let run = 0
while secant_done eq 0
  let run = run + 1
  echo down_bias$&run = $&secant_bias
  let secant_hz = 403.5e6 * (secant_bias / 0.85e-6)^0.8
  source $ROOT/design/common/secant.spice
end
let down_met = secant_met
let down_count = secant_count
let down_bias = secant_bias
print down_met down_count down_bias
.endc
.end
