* ring at the noise level, steps below the resolution of 1 + a step
Vip ip 0 sin(0.6 2e-16 403.5meg)
Vin in 0 0.6
Vqp qp 0 sin(0.6 2e-16 403.5meg 0 0 -90)
Vqn qn 0 0.6
Vinjp injp 0 0.6
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let noise_ok = lock_ok
let noise_cycles = lock_cycles
print noise_ok noise_cycles
.endc
.end
