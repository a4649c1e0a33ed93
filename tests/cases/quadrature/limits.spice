* Q lagging I by 95.1 degrees up to 150 ns and by 84.9 degrees after, with
* the I swing stepped from 300 to 200 mVpp at 150 ns
.param f=403.5meg step=150n
Bp ip 0 V = 0.9 + (time < step ? 0.075 : 0.05) * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - (time < step ? 0.075 : 0.05) * sin(2 * pi * f * time)
Bqp qp 0 V = 0.9 + 0.075 * sin(2 * pi * f * time - (time < step ? 95.1 : 84.9) * pi / 180)
Bqn qn 0 V = 0.9 - 0.075 * sin(2 * pi * f * time - (time < step ? 95.1 : 84.9) * pi / 180)
.control
set numdgt=10
tran 10p 300n 0 12.39p
set quadrature_start = 10n
set quadrature_stop = 140n
source $ROOT/design/common/quadrature.spice
let above_ok = quadrature_ok
let above_err = quadrature_err_deg
let above_i_vpp = quadrature_i_vpp
print above_ok above_err above_i_vpp
set quadrature_start = 160n
set quadrature_stop = 290n
source $ROOT/design/common/quadrature.spice
let below_ok = quadrature_ok
let below_err = quadrature_err_deg
let below_i_vpp = quadrature_i_vpp
print below_ok below_err below_i_vpp
.endc
.end
