* I latched with Q running, Q latched with I running, and both stopping
* at 100 ns inside a window from 10 to 190 ns
.param f=403.5meg stop=100n
Vp ip 0 1.0
Vn in 0 0.8
Bqp qp 0 V = 0.9 + 0.075 * sin(2 * pi * f * time - pi / 2)
Bqn qn 0 V = 0.9 - 0.075 * sin(2 * pi * f * time - pi / 2)
Bsp sp 0 V = 0.9 + 0.075 * sin(2 * pi * f * time)
Bsn sn 0 V = 0.9 - 0.075 * sin(2 * pi * f * time)
Blp lp 0 V = 1.0
Bln ln 0 V = 0.8
Bhp hp 0 V = time < stop ? 0.9 + 0.075 * sin(2 * pi * f * time) : 0.9
Bhn hn 0 V = time < stop ? 0.9 - 0.075 * sin(2 * pi * f * time) : 0.9
Bkp kp 0 V = time < stop ? 0.9 + 0.075 * sin(2 * pi * f * time - pi / 2) : 0.9
Bkn kn 0 V = time < stop ? 0.9 - 0.075 * sin(2 * pi * f * time - pi / 2) : 0.9
.control
set numdgt=10
tran 10p 200n 0 12.39p
set quadrature_start = 10n
set quadrature_stop = 190n
source $ROOT/design/common/quadrature.spice
let latched_i_ok = quadrature_ok
let latched_i_err = quadrature_err_deg
let latched_i_hz = quadrature_hz
print latched_i_ok latched_i_err latched_i_hz

set quadrature_i_plus = "v(sp)"
set quadrature_i_minus = "v(sn)"
set quadrature_q_plus = "v(lp)"
set quadrature_q_minus = "v(ln)"
source $ROOT/design/common/quadrature.spice
let latched_q_ok = quadrature_ok
let latched_q_err = quadrature_err_deg
let latched_q_hz = quadrature_hz
print latched_q_ok latched_q_err latched_q_hz

set quadrature_i_plus = "v(hp)"
set quadrature_i_minus = "v(hn)"
set quadrature_q_plus = "v(kp)"
set quadrature_q_minus = "v(kn)"
source $ROOT/design/common/quadrature.spice
let stopped_ok = quadrature_ok
let stopped_err = quadrature_err_deg
let stopped_hz = quadrature_hz
print stopped_ok stopped_err stopped_hz
.endc
.end
