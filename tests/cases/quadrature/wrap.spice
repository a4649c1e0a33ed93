* Q lagging I by 269, 271, 1 and 359 degrees in turn, 150 ns each
.param f=403.5meg
Bp ip 0 V = 0.9 + 0.075 * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - 0.075 * sin(2 * pi * f * time)
Blag lag 0 V = time < 150n ? 269 : (time < 300n ? 271 : (time < 450n ? 1 : 359))
Bqp qp 0 V = 0.9 + 0.075 * sin(2 * pi * f * time - v(lag) * pi / 180)
Bqn qn 0 V = 0.9 - 0.075 * sin(2 * pi * f * time - v(lag) * pi / 180)
.control
set numdgt=10
tran 10p 600n 0 12.39p
set quadrature_start = 10n
set quadrature_stop = 140n
source $ROOT/design/common/quadrature.spice
let lag269_err = quadrature_err_deg
let lag269_delay = quadrature_delay_deg
print lag269_err lag269_delay
set quadrature_start = 160n
set quadrature_stop = 290n
source $ROOT/design/common/quadrature.spice
let lag271_err = quadrature_err_deg
let lag271_delay = quadrature_delay_deg
print lag271_err lag271_delay
set quadrature_start = 310n
set quadrature_stop = 440n
source $ROOT/design/common/quadrature.spice
let lag1_err = quadrature_err_deg
let lag1_delay = quadrature_delay_deg
print lag1_err lag1_delay
set quadrature_start = 460n
set quadrature_stop = 590n
source $ROOT/design/common/quadrature.spice
let lag359_err = quadrature_err_deg
let lag359_delay = quadrature_delay_deg
print lag359_err lag359_delay
.endc
.end
