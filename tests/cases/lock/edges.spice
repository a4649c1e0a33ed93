* windows 1 ps outside and inside the 10th and 11th crossings
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 sin(0.6 0.1 403.5meg 0 0 -90)
Vqn qn 0 sin(0.6 -0.1 403.5meg 0 0 -90)
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 40n 0 12p
set lock_from = 2.478214745973e-08
set lock_to = 2.726246220570e-08
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let two_ok = lock_ok
let two_hz = lock_hz
let two_ppm = lock_ppm
let two_quad = lock_quad_deg
let two_cycles = lock_cycles
let two_injp = lock_injp_vpp
print two_ok two_hz two_ppm two_quad two_cycles two_injp
set lock_from = 2.478414745973e-08
set lock_to = 2.726246220570e-08
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let one_ok = lock_ok
let one_hz = lock_hz
let one_ppm = lock_ppm
let one_quad = lock_quad_deg
let one_cycles = lock_cycles
let one_injp = lock_injp_vpp
print one_ok one_hz one_ppm one_quad one_cycles one_injp
.endc
.end
