* maximum step, step_fine unset
R1 a 0 1
.control
set numdgt=10
op

source $ROOT/design/common/step.spice
echo step_unset_step = $&bench_step
.endc
.end
