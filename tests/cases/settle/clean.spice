* clean differential sine
.param f=403.5meg
Vp ip 0 sin(0.9 0.075 {f})
Vn in 0 sin(0.9 -0.075 {f})
.control
set numdgt=10
tran 10p 700n 0 12.39p
set settle_start = 10n
source $ROOT/design/common/settle.spice
let clean_hz = settle_hz
let clean_vpp = settle_vpp
let clean_end = settle_end
let clean_windows = settle_windows
let clean_ok = settle_ok
print clean_hz clean_vpp clean_end clean_windows clean_ok
.endc
.end
