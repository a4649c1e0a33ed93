* clean ring read through an IN that does not exist
.param f=403.5meg
Bp ip 0 V = 0.9 + 0.15 * sin(2 * pi * f * time)
Bn absent 0 V = 0.9 - 0.15 * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 200n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let no_node_ok = startup_ok
print no_node_ok
.endc
.end
