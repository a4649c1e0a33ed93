* sweep of two steps with IBIAS_nom at IBIAS_max
V1 a 0 1
R1 a 0 1
.control
op
set numdgt=10
set tuning_low = 0.7764e-6
set tuning_nominal = 1.204e-6
set tuning_high = 1.204e-6
set tuning_count = 2
source $ROOT/design/common/tuning.spice
let run = 0
while tuning_done eq 0
  echo bias{$&run} = $&tuning_bias
  let tuning_hz = 403.5e6 * (tuning_bias / 1e-6)^0.8
  let tuning_vpp = 0.3
  source $ROOT/design/common/tuning.spice
  let run = run + 1
end
echo steps = $&run
echo bad = $&tuning_bad
echo f_low = $&tuning_f_low_mhz
echo f_high = $&tuning_f_high_mhz
.endc
.end
