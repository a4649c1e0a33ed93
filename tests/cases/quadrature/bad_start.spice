* clean ring, quadrature_start not a time
.param f=403.5meg
Vp ip 0 sin(0.9 0.075 {f})
Vn in 0 sin(0.9 -0.075 {f})
Vqp qp 0 sin(0.9 0.075 {f} 0.62n)
Vqn qn 0 sin(0.9 -0.075 {f} 0.62n)
.control
set numdgt=10
tran 10p 100n 0 12.39p
set quadrature_start = soon
set quadrature_stop = 90n
source $ROOT/design/common/quadrature.spice
print quadrature_err_deg
.endc
.end
