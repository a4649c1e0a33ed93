* Q lagging by 85 degrees
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 sin(0.6 0.1 403.5meg 0 0 -85)
Vqn qn 0 sin(0.6 -0.1 403.5meg 0 0 -85)
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let early_ok = lock_ok
let early_hz = lock_hz
let early_ppm = lock_ppm
let early_quad = lock_quad_deg
let early_cycles = lock_cycles
let early_injp = lock_injp_vpp
print early_ok early_hz early_ppm early_quad early_cycles early_injp
.endc
.end
