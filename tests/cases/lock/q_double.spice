* Q at twice the frequency
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 sin(0.6 0.1 807meg 0 0 -90)
Vqn qn 0 sin(0.6 -0.1 807meg 0 0 -90)
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let q_double_ok = lock_ok
let q_double_hz = lock_hz
let q_double_ppm = lock_ppm
let q_double_quad = lock_quad_deg
let q_double_cycles = lock_cycles
let q_double_injp = lock_injp_vpp
print q_double_ok q_double_hz q_double_ppm q_double_quad q_double_cycles q_double_injp
.endc
.end
