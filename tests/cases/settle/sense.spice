* IN leading IP by 120 degrees, read in both senses
.param f=403.5meg
Vp ip 0 sin(0.9 0.075 {f} 0 0 0)
Vn in 0 sin(0.9 0.075 {f} 0 0 120)
.control
set numdgt=10
tran 10p 700n 0 12.39p
set settle_start = 10n
source $ROOT/design/common/settle.spice
let forward_hz = settle_hz
let forward_vpp = settle_vpp
let forward_ok = settle_ok
print forward_hz forward_vpp forward_ok
set settle_plus = "v(in)"
set settle_minus = "v(ip)"
source $ROOT/design/common/settle.spice
let reverse_hz = settle_hz
let reverse_vpp = settle_vpp
let reverse_ok = settle_ok
print reverse_hz reverse_vpp reverse_ok
.endc
.end
