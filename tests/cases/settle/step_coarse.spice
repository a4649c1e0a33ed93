* maximum step, step_fine 0
R1 a 0 1
.control
set numdgt=10
op
set step_fine = 0
source $ROOT/design/common/step.spice
echo step_coarse_step = $&bench_step
.endc
.end
