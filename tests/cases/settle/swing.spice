* amplitude step at the end of the first window: 1.2 % on I, 0.8 % on Q
.param f=403.5meg edge={30 / f}
Bp ip 0 V = 0.9 + 0.075 * (time < edge ? 1 : 1.012) * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - 0.075 * (time < edge ? 1 : 1.012) * sin(2 * pi * f * time)
Bqp qp 0 V = 0.9 + 0.075 * (time < edge ? 1 : 1.008) * sin(2 * pi * f * time)
Bqn qn 0 V = 0.9 - 0.075 * (time < edge ? 1 : 1.008) * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 700n 0 12.39p
set settle_start = 10n
source $ROOT/design/common/settle.spice
let swing_outside_vpp = settle_vpp
let swing_outside_windows = settle_windows
let swing_outside_ok = settle_ok
print swing_outside_vpp swing_outside_windows swing_outside_ok
set settle_plus = "v(qp)"
set settle_minus = "v(qn)"
source $ROOT/design/common/settle.spice
let swing_inside_vpp = settle_vpp
let swing_inside_windows = settle_windows
let swing_inside_ok = settle_ok
print swing_inside_vpp swing_inside_windows swing_inside_ok
.endc
.end
