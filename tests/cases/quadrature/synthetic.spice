* Q lagging I by 93 degrees, then the same with offsets of 0.1 and -0.05
* of the 150 mV amplitude on I and Q from 200 ns
.param f=403.5meg
Bp ip 0 V = 0.9 + 0.075 * sin(2 * pi * f * time) + (time < 200n ? 0 : 0.015)
Vn in 0 sin(0.9 -0.075 {f})
Bqp qp 0 V = 0.9 + 0.075 * sin(2 * pi * f * time - 93 * pi / 180) + (time < 200n ? 0 : -0.0075)
Bqn qn 0 V = 0.9 - 0.075 * sin(2 * pi * f * time - 93 * pi / 180)
.control
set numdgt=10
tran 10p 400n 0 12.39p
set quadrature_start = 10n
set quadrature_stop = 190n
source $ROOT/design/common/quadrature.spice
let sine_err_deg = quadrature_err_deg
let sine_edges_err_deg = quadrature_edges_err_deg
print sine_err_deg sine_edges_err_deg
set quadrature_start = 210n
set quadrature_stop = 390n
source $ROOT/design/common/quadrature.spice
let offset_err_deg = quadrature_err_deg
let offset_edges_err_deg = quadrature_edges_err_deg
print offset_err_deg offset_edges_err_deg
write quadrature.raw v(ip) v(in) v(qp) v(qn)
.endc
.end
