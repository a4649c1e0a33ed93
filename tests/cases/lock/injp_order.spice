* INJP peak before trough, then trough before peak, with spikes outside both windows
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 sin(0.6 0.1 403.5meg 0 0 -90)
Vqn qn 0 sin(0.6 -0.1 403.5meg 0 0 -90)
Vinjp injp 0 pwl(0 0.6 0.29u 0.6 0.3u -0.4 0.31u 0.6 0.59u 0.6 0.6u 0.8 0.61u 0.6 0.79u 0.6 0.8u 0.5 0.81u 0.6 1.19u 0.6 1.2u 1.6 1.21u 0.6 1.59u 0.6 1.6u 0.5 1.61u 0.6 1.79u 0.6 1.8u 0.8 1.81u 0.6 2u 0.6)
.control
set numdgt=10
tran 12p 2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let rise_first_ok = lock_ok
let rise_first_hz = lock_hz
let rise_first_ppm = lock_ppm
let rise_first_quad = lock_quad_deg
let rise_first_cycles = lock_cycles
let rise_first_injp = lock_injp_vpp
print rise_first_ok rise_first_hz rise_first_ppm rise_first_quad rise_first_cycles rise_first_injp
set lock_from = 1.5u
set lock_to = 2u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let fall_first_ok = lock_ok
let fall_first_hz = lock_hz
let fall_first_ppm = lock_ppm
let fall_first_quad = lock_quad_deg
let fall_first_cycles = lock_cycles
let fall_first_injp = lock_injp_vpp
print fall_first_ok fall_first_hz fall_first_ppm fall_first_quad fall_first_cycles fall_first_injp
.endc
.end
