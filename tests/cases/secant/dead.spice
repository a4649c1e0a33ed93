* a ring dead below 0.9 uA, reached by the second run, and a ring dead at once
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
  let secant_hz = 0
  if secant_bias ge 0.9e-6
    let secant_hz = 403.5e6 * (secant_bias / 0.9e-6)^0.7
  end
  source $ROOT/design/common/secant.spice
end
let stops_met = secant_met
let stops_count = secant_count
let stops_hz = secant_found_hz
let stops_first_hz = secant_first_hz
print stops_met stops_count stops_hz stops_first_hz

source $ROOT/design/common/secant.spice
while secant_done eq 0
  let secant_hz = 0
  source $ROOT/design/common/secant.spice
end
let latched_met = secant_met
let latched_count = secant_count
let latched_first_hz = secant_first_hz
print latched_met latched_count latched_first_hz
.endc
.end
