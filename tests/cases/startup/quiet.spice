* outputs at the same level throughout
.param f=403.5meg
Bp ip 0 V = 0.9
Bn in 0 V = 0.9
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let quiet_t_osc = startup_t_osc
let quiet_onset = startup_onset
let quiet_vpp = startup_vpp
let quiet_hz = startup_hz
let quiet_ok = startup_ok
let quiet_done = startup_done
print quiet_t_osc quiet_onset quiet_vpp quiet_hz quiet_ok quiet_done
.endc
.end
