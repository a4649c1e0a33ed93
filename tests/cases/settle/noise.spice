* ring at the noise level, where one plus a step rounds to one
.param f=403.5meg
Vp ip 0 sin(0 1e-17 {f})
Vn in 0 0
.control
set numdgt=10
tran 10p 200n 0 12.39p
set settle_start = 10n
source $ROOT/design/common/settle.spice
let noise_hz = settle_hz
let noise_ok = settle_ok
print noise_hz noise_ok
.endc
.end
