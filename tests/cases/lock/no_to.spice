* lock_to unset
Vip ip 0 sin(0.6 0.1 403.5meg)
Vin in 0 sin(0.6 -0.1 403.5meg)
Vqp qp 0 sin(0.6 0.1 403.5meg 0 0 -90)
Vqn qn 0 sin(0.6 -0.1 403.5meg 0 0 -90)
Vinjp injp 0 sin(0.6 0.01 403.5meg)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
print lock_ok lock_ppm
.endc
.end
