* latched output, and a ring that stops after 36 cycles
.param f=403.5meg stop=100n
Vp ip 0 1.0
Vn in 0 0.8
Bqp qp 0 V = time < stop ? 0.9 + 0.075 * sin(2 * pi * f * time) : 0.9
Bqn qn 0 V = time < stop ? 0.9 - 0.075 * sin(2 * pi * f * time) : 0.9
.control
set numdgt=10
tran 10p 700n 0 12.39p
set settle_start = 10n
source $ROOT/design/common/settle.spice
let latched_hz = settle_hz
let latched_vpp = settle_vpp
let latched_windows = settle_windows
let latched_ok = settle_ok
print latched_hz latched_vpp latched_windows latched_ok
set settle_plus = "v(qp)"
set settle_minus = "v(qn)"
source $ROOT/design/common/settle.spice
let stopped_hz = settle_hz
let stopped_vpp = settle_vpp
let stopped_windows = settle_windows
let stopped_ok = settle_ok
print stopped_hz stopped_vpp stopped_windows stopped_ok
.endc
.end
