* I and Q of the same shape with a third harmonic of a third of the
* fundamental, Q lagging by 93 degrees
.param f=403.5meg lag=93
Bp ip 0 V = 0.9 + 0.075 * (sin(2 * pi * f * time) + sin(6 * pi * f * time) / 3)
Bn in 0 V = 0.9 - 0.075 * (sin(2 * pi * f * time) + sin(6 * pi * f * time) / 3)
Bqp qp 0 V = 0.9 + 0.075 * (sin(2 * pi * f * time - lag * pi / 180) + sin(3 * (2 * pi * f * time - lag * pi / 180)) / 3)
Bqn qn 0 V = 0.9 - 0.075 * (sin(2 * pi * f * time - lag * pi / 180) + sin(3 * (2 * pi * f * time - lag * pi / 180)) / 3)
.control
set numdgt=10
tran 10p 200n 0 12.39p
set quadrature_start = 10n
set quadrature_stop = 190n
source $ROOT/design/common/quadrature.spice
let distorted_ok = quadrature_ok
let distorted_err = quadrature_err_deg
print distorted_ok distorted_err
.endc
.end
