* 403540753.5 Hz against 403.5 MHz
Vip ip 0 sin(0.6 0.1 403540753.5)
Vin in 0 sin(0.6 -0.1 403540753.5)
Vqp qp 0 sin(0.6 0.1 403540753.5 0 0 -90)
Vqn qn 0 sin(0.6 -0.1 403540753.5 0 0 -90)
Vinjp injp 0 sin(0.6 0.01 403540753.5)
.control
set numdgt=10
tran 12p 1.2u 0 12p
set lock_from = 0.5u
set lock_to = 1u
set lock_reference = 403.5e6
source $ROOT/design/common/lock.spice
let ppm = lock_ppm
print ppm
.endc
.end
