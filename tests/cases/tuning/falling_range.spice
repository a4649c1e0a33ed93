* sweep with IBIAS_min and IBIAS_max swapped
V1 a 0 1
R1 a 0 1
.control
op
set tuning_low = 1.204e-6
set tuning_nominal = 0.9404e-6
set tuning_high = 0.7764e-6
set tuning_count = 8
source $ROOT/design/common/tuning.spice
echo bias = $&tuning_bias

.endc
.end
