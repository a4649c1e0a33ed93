* search with a tolerance in words
V1 a 0 1
R1 a 0 1
.control
op
set secant_target = 403.5e6
set secant_tolerance = wide
set secant_low = 0.7764e-6
set secant_nominal = 0.9404e-6
set secant_high = 1.204e-6
set secant_runs = 5
source $ROOT/design/common/secant.spice
print secant_bias
.endc
.end
