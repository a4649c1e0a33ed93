* Q standing still
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 0.6
Vqn qn 0 0.6
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let q_dead_ok = lock_ok
let q_dead_hz = lock_hz
let q_dead_ppm = lock_ppm
let q_dead_quad = lock_quad_deg
let q_dead_cycles = lock_cycles
let q_dead_injp = lock_injp_vpp
print q_dead_ok q_dead_hz q_dead_ppm q_dead_quad q_dead_cycles q_dead_injp
.endc
.end
