* clean ring read through a node that does not exist
.param f=403.5meg
Vp ip 0 sin(0.9 0.075 {f})
Vn in 0 sin(0.9 -0.075 {f})
.control
set numdgt=10
tran 10p 200n 0 12.39p
set settle_start = 10n
set settle_plus = "v(ip)"
set settle_minus = "v(absent)"
source $ROOT/design/common/settle.spice
let no_node_ok = settle_ok
print no_node_ok
.endc
.end
