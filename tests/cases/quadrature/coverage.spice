* a ring running from 20 to 60.5 periods, Q lagging by 93 degrees, read
* with windows that open 0.9 and 1.1 periods before the first I crossing,
* and close 0.9 and 1.1 periods after the last
.param f=403.5meg on=49.56629492n off=149.9380421n
Bp ip 0 V = time >= on && time < off ? 0.9 + 0.075 * sin(2 * pi * f * time) : 0.9
Bn in 0 V = time >= on && time < off ? 0.9 - 0.075 * sin(2 * pi * f * time) : 0.9
Bqp qp 0 V = time >= on && time < off ? 0.9 + 0.075 * sin(2 * pi * f * time - 93 * pi / 180) : 0.9
Bqn qn 0 V = time >= on && time < off ? 0.9 - 0.075 * sin(2 * pi * f * time - 93 * pi / 180) : 0.9
.control
set numdgt=10
tran 10p 170n 0 12.39p
set quadrature_start = 49.81412639n
set quadrature_stop = 148.0793061n
source $ROOT/design/common/quadrature.spice
let open_inside_ok = quadrature_ok
let open_inside_err = quadrature_err_deg
print open_inside_ok open_inside_err
set quadrature_start = 49.31846344n
source $ROOT/design/common/quadrature.spice
let open_outside_ok = quadrature_ok
let open_outside_err = quadrature_err_deg
print open_outside_ok open_outside_err
set quadrature_start = 52.66418835n
set quadrature_stop = 150.929368n
source $ROOT/design/common/quadrature.spice
let close_inside_ok = quadrature_ok
let close_inside_err = quadrature_err_deg
print close_inside_ok close_inside_err
set quadrature_stop = 151.425031n
source $ROOT/design/common/quadrature.spice
let close_outside_ok = quadrature_ok
let close_outside_err = quadrature_err_deg
print close_outside_ok close_outside_err
.endc
.end
