* locked at 403.5 MHz with Q lagging by 95 degrees
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 sin(0.6 0.1 403.5meg 0 0 -95)
Vqn qn 0 sin(0.6 -0.1 403.5meg 0 0 -95)
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let inner_ok = lock_ok
let inner_hz = lock_hz
let inner_ppm = lock_ppm
let inner_quad = lock_quad_deg
let inner_cycles = lock_cycles
let inner_injp = lock_injp_vpp
print inner_ok inner_hz inner_ppm inner_quad inner_cycles inner_injp
set lock_from = 0.7u
set lock_to = 1.2u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let end_ok = lock_ok
let end_hz = lock_hz
let end_ppm = lock_ppm
let end_quad = lock_quad_deg
let end_cycles = lock_cycles
let end_injp = lock_injp_vpp
print end_ok end_hz end_ppm end_quad end_cycles end_injp
.endc
.end
