* outputs latched 200 mV apart
.param f=403.5meg
Bp ip 0 V = 1.0
Bn in 0 V = 0.8
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let latched_t_osc = startup_t_osc
let latched_onset = startup_onset
let latched_vpp = startup_vpp
let latched_hz = startup_hz
let latched_ok = startup_ok
let latched_done = startup_done
let latched_windows = settle_windows
print latched_t_osc latched_onset latched_vpp latched_hz latched_ok latched_done latched_windows
.endc
.end
