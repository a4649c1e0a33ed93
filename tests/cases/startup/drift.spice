* a sine whose frequency rises by 0.1 % in each window, read over all ten
.param f=403.5meg
Bp ip 0 V = 0.9 + 0.15 * sin(2 * pi * (f * time + 0.5 * 6.5e12 * time * time))
Bn in 0 V = 0.9 - 0.15 * sin(2 * pi * (f * time + 0.5 * 6.5e12 * time * time))
.control
set numdgt=10
tran 10p 800n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let drift_t_osc = startup_t_osc
let drift_onset = startup_onset
let drift_vpp = startup_vpp
let drift_hz = startup_hz
let drift_ok = startup_ok
let drift_done = startup_done
let drift_windows = settle_windows
print drift_t_osc drift_onset drift_vpp drift_hz drift_ok drift_done drift_windows
.endc
.end
