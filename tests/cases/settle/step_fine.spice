* maximum step, step_fine 1
R1 a 0 1
.control
set numdgt=10
op
set step_fine = 1
source $ROOT/design/common/step.spice
echo step_fine_step = $&bench_step
.endc
.end
