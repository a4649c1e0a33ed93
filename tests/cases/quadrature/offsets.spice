* differences of 150 mV amplitude with offsets of 0.1 and -0.05 of the
* amplitude on I and Q and a lag of 93 degrees up to 150 ns; then Q in
* phase with I and offset by sin(2 degrees) of the amplitude, upward up to
* 300 ns and downward after
.param f=403.5meg
Bp ip 0 V = 0.9 + 0.075 * sin(2 * pi * f * time) + (time < 150n ? 0.015 : 0)
Vn in 0 sin(0.9 -0.075 {f})
Blag lag 0 V = time < 150n ? 93 : 0
Boffset offset 0 V = time < 150n ? -0.0075 : (time < 300n ? 0.15 * sin(pi / 90) : -0.15 * sin(pi / 90))
Bqp qp 0 V = 0.9 + 0.075 * sin(2 * pi * f * time - v(lag) * pi / 180) + v(offset)
Bqn qn 0 V = 0.9 - 0.075 * sin(2 * pi * f * time - v(lag) * pi / 180)
.control
set numdgt=10
tran 10p 450n 0 12.39p
set quadrature_start = 10n
set quadrature_stop = 140n
source $ROOT/design/common/quadrature.spice
let offset_err = quadrature_err_deg
let offset_edges_err = quadrature_edges_err_deg
let offset_i = quadrature_i_offset
let offset_q = quadrature_q_offset
print offset_err offset_edges_err offset_i offset_q
set quadrature_start = 160n
set quadrature_stop = 290n
source $ROOT/design/common/quadrature.spice
let upward_err = quadrature_err_deg
let upward_edges_err = quadrature_edges_err_deg
print upward_err upward_edges_err
set quadrature_start = 310n
set quadrature_stop = 440n
source $ROOT/design/common/quadrature.spice
let downward_err = quadrature_err_deg
let downward_edges_err = quadrature_edges_err_deg
print downward_err downward_edges_err
.endc
.end
