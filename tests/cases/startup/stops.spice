* a ring that stops at 150 ns, before its first window ends
.param f=403.5meg
Bp ip 0 V = time < 150n ? 0.9 + 0.15 * sin(2 * pi * f * time) : 0.9
Bn in 0 V = time < 150n ? 0.9 - 0.15 * sin(2 * pi * f * time) : 0.9
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let stops_t_osc = startup_t_osc
let stops_onset = startup_onset
let stops_vpp = startup_vpp
let stops_hz = startup_hz
let stops_ok = startup_ok
let stops_done = startup_done
let stops_windows = settle_windows
print stops_t_osc stops_onset stops_vpp stops_hz stops_ok stops_done stops_windows
.endc
.end
