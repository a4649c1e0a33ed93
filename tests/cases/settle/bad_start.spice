* clean ring, settle_start not a time
.param f=403.5meg
Vp ip 0 sin(0.9 0.075 {f})
Vn in 0 sin(0.9 -0.075 {f})
.control
set numdgt=10
tran 10p 200n 0 12.39p
set settle_start = soon
source $ROOT/design/common/settle.spice
let bad_start_ok = settle_ok
print bad_start_ok
.endc
.end
