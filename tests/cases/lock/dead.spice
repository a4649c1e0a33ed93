* I standing still
Vip ip 0 0.6
Vin in 0 0.6
Vqp qp 0 sin(0.6 0.1 403.5meg 0 0 -90)
Vqn qn 0 sin(0.6 -0.1 403.5meg 0 0 -90)
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let dead_ok = lock_ok
let dead_hz = lock_hz
let dead_ppm = lock_ppm
let dead_quad = lock_quad_deg
let dead_cycles = lock_cycles
let dead_injp = lock_injp_vpp
print dead_ok dead_hz dead_ppm dead_quad dead_cycles dead_injp
.endc
.end
