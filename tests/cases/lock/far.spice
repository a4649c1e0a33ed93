* Q lagging by 260 degrees
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 sin(0.6 0.1 403.5meg 0 0 -260)
Vqn qn 0 sin(0.6 -0.1 403.5meg 0 0 -260)
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let far_ok = lock_ok
let far_hz = lock_hz
let far_ppm = lock_ppm
let far_quad = lock_quad_deg
let far_cycles = lock_cycles
let far_injp = lock_injp_vpp
print far_ok far_hz far_ppm far_quad far_cycles far_injp
.endc
.end
