* sweep over a range of one value
V1 a 0 1
R1 a 0 1
.control
op
set tuning_low = 1.204e-6
set tuning_nominal = 1.204e-6
set tuning_high = 1.204e-6
set tuning_count = 8
source $ROOT/design/common/tuning.spice
echo bias = $&tuning_bias

.endc
.end
