* Q leading by 80 degrees
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 sin(0.6 0.1 403.5meg 0 0 80)
Vqn qn 0 sin(0.6 -0.1 403.5meg 0 0 80)
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let leading_ok = lock_ok
let leading_hz = lock_hz
let leading_ppm = lock_ppm
let leading_quad = lock_quad_deg
let leading_cycles = lock_cycles
let leading_injp = lock_injp_vpp
print leading_ok leading_hz leading_ppm leading_quad leading_cycles leading_injp
.endc
.end
