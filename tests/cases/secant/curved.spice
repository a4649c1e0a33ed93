* curved frequency law, searched with 5 runs and with 3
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
while secant_done eq 0
  let secant_hz = 403.5e6 * (secant_bias / 0.98e-6)^0.7 * (1 + 0.3 * ln(secant_bias / 0.98e-6)^2)
  source $ROOT/design/common/secant.spice
end
let five_met = secant_met
let five_count = secant_count
let five_hz = secant_found_hz
print five_met five_count five_hz

set secant_runs = 3
source $ROOT/design/common/secant.spice
while secant_done eq 0
  let secant_hz = 403.5e6 * (secant_bias / 0.98e-6)^0.7 * (1 + 0.3 * ln(secant_bias / 0.98e-6)^2)
  source $ROOT/design/common/secant.spice
end
let three_met = secant_met
let three_count = secant_count
let three_hz = secant_found_hz
print three_met three_count three_hz
.endc
.end
