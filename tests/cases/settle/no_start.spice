* clean ring, settle_start never set
.param f=403.5meg
Vp ip 0 sin(0.9 0.075 {f})
Vn in 0 sin(0.9 -0.075 {f})
.control
set numdgt=10
tran 10p 200n 0 12.39p
source $ROOT/design/common/settle.spice
let no_start_ok = settle_ok
print no_start_ok
.endc
.end
