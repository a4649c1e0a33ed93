* maximum step, step_fine garbled
R1 a 0 1
.control
set numdgt=10
op
set step_fine = half
source $ROOT/design/common/step.spice
echo step_garbled_step = $&bench_step
.endc
.end
