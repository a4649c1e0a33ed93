* frequency falling with IBIAS, and a target beyond either end of the range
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
  let secant_hz = 403.5e6 * (secant_bias / 1e-6)^(-0.5)
  source $ROOT/design/common/secant.spice
end
let falling_met = secant_met
let falling_count = secant_count
let falling_bias = secant_bias
print falling_met falling_count falling_bias

source $ROOT/design/common/secant.spice
while secant_done eq 0
  let secant_hz = 300e6 * (secant_bias / 1e-6)^0.8
  source $ROOT/design/common/secant.spice
end
let high_met = secant_met
let high_count = secant_count
let high_bias = secant_bias
print high_met high_count high_bias

source $ROOT/design/common/secant.spice
while secant_done eq 0
  let secant_hz = 500e6 * (secant_bias / 1e-6)^0.8
  source $ROOT/design/common/secant.spice
end
let low_met = secant_met
let low_count = secant_count
let low_bias = secant_bias
print low_met low_count low_bias
.endc
.end
