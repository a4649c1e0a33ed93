* flat frequency 49 and 51 kHz above and below the target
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
  let secant_hz = 403.549e6
  source $ROOT/design/common/secant.spice
end
let above_in_met = secant_met
let above_in_count = secant_count
print above_in_met above_in_count

source $ROOT/design/common/secant.spice
while secant_done eq 0
  let secant_hz = 403.551e6
  source $ROOT/design/common/secant.spice
end
let above_out_met = secant_met
let above_out_count = secant_count
print above_out_met above_out_count

source $ROOT/design/common/secant.spice
while secant_done eq 0
  let secant_hz = 403.451e6
  source $ROOT/design/common/secant.spice
end
let below_in_met = secant_met
let below_in_count = secant_count
print below_in_met below_in_count

source $ROOT/design/common/secant.spice
while secant_done eq 0
  let secant_hz = 403.449e6
  source $ROOT/design/common/secant.spice
end
let below_out_met = secant_met
let below_out_count = secant_count
print below_out_met below_out_count
.endc
.end
