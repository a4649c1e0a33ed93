* frequency step at the end of the first window: 0.025 % on I, 0.015 % on Q
.param f=403.5meg edge={30 / f}
Bp ip 0 V = 0.9 + 0.075 * sin(2 * pi * f * (time < edge ? time : edge + 1.00025 * (time - edge)))
Bn in 0 V = 0.9 - 0.075 * sin(2 * pi * f * (time < edge ? time : edge + 1.00025 * (time - edge)))
Bqp qp 0 V = 0.9 + 0.075 * sin(2 * pi * f * (time < edge ? time : edge + 1.00015 * (time - edge)))
Bqn qn 0 V = 0.9 - 0.075 * sin(2 * pi * f * (time < edge ? time : edge + 1.00015 * (time - edge)))
.control
set numdgt=10
tran 10p 700n 0 12.39p
set settle_start = 10n
source $ROOT/design/common/settle.spice
let pull_outside_hz = settle_hz
let pull_outside_windows = settle_windows
let pull_outside_ok = settle_ok
print pull_outside_hz pull_outside_windows pull_outside_ok
set settle_plus = "v(qp)"
set settle_minus = "v(qn)"
source $ROOT/design/common/settle.spice
let pull_inside_hz = settle_hz
let pull_inside_windows = settle_windows
let pull_inside_ok = settle_ok
print pull_inside_hz pull_inside_windows pull_inside_ok
.endc
.end
