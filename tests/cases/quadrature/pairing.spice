* Q at 1.05 times the I frequency, and Q stopping at 100 ns while I runs on
.param f=403.5meg stop=100n
Vp ip 0 sin(0.9 0.075 {f})
Vn in 0 sin(0.9 -0.075 {f})
Bqp qp 0 V = 0.9 + 0.075 * sin(2 * pi * 1.05 * f * time - pi / 2)
Bqn qn 0 V = 0.9 - 0.075 * sin(2 * pi * 1.05 * f * time - pi / 2)
Bkp kp 0 V = time < stop ? 0.9 + 0.075 * sin(2 * pi * f * time - pi / 2) : 0.9
Bkn kn 0 V = time < stop ? 0.9 - 0.075 * sin(2 * pi * f * time - pi / 2) : 0.9
.control
set numdgt=10
tran 10p 200n 0 12.39p
set quadrature_start = 10n
set quadrature_stop = 190n
source $ROOT/design/common/quadrature.spice
let apart_ok = quadrature_ok
let apart_err = quadrature_err_deg
print apart_ok apart_err

set quadrature_q_plus = "v(kp)"
set quadrature_q_minus = "v(kn)"
source $ROOT/design/common/quadrature.spice
let q_stopped_ok = quadrature_ok
let q_stopped_err = quadrature_err_deg
print q_stopped_ok q_stopped_err
.endc
.end
