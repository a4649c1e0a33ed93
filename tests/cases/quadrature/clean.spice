* Q lagging I by 93 degrees, 300 and 280 mVpp
.param f=403.5meg lag=93
Vp ip 0 sin(0.9 0.075 {f})
Vn in 0 sin(0.9 -0.075 {f})
Bqp qp 0 V = 0.9 + 0.07 * sin(2 * pi * f * time - lag * pi / 180)
Bqn qn 0 V = 0.9 - 0.07 * sin(2 * pi * f * time - lag * pi / 180)
.control
set numdgt=10
tran 10p 200n 0 12.39p
set quadrature_start = 10n
set quadrature_stop = 190n
source $ROOT/design/common/quadrature.spice
let clean_ok = quadrature_ok
let clean_err = quadrature_err_deg
let clean_delay = quadrature_delay_deg
let clean_hz = quadrature_hz
let clean_periods = quadrature_periods
let clean_i_vpp = quadrature_i_vpp
let clean_q_vpp = quadrature_q_vpp
print clean_ok clean_err clean_delay clean_hz clean_periods clean_i_vpp clean_q_vpp
.endc
.end
