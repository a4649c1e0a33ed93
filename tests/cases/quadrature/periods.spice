* windows holding two periods and one period of I, a quarter period wide
* of the crossings at each end, with Q lagging by 93 degrees
.param f=403.5meg
Vp ip 0 sin(0.9 0.075 {f})
Vn in 0 sin(0.9 -0.075 {f})
Bqp qp 0 V = 0.9 + 0.075 * sin(2 * pi * f * time - 93 * pi / 180)
Bqn qn 0 V = 0.9 - 0.075 * sin(2 * pi * f * time - 93 * pi / 180)
.control
set numdgt=10
tran 10p 40n 0 12.39p
set quadrature_start = 24.16356877n
set quadrature_stop = 30.35935564n
source $ROOT/design/common/quadrature.spice
let two_ok = quadrature_ok
let two_err = quadrature_err_deg
let two_periods = quadrature_periods
print two_ok two_err two_periods
set quadrature_stop = 27.88104089n
source $ROOT/design/common/quadrature.spice
let one_ok = quadrature_ok
let one_err = quadrature_err_deg
let one_periods = quadrature_periods
print one_ok one_err one_periods
.endc
.end
