* maximum step, step_fine 2
R1 a 0 1
.control
set numdgt=10
op
set step_fine = 2
source $ROOT/design/common/step.spice
echo step_two_step = $&bench_step
.endc
.end
