* a clean ring of 10 mV, below the onset level
.param f=403.5meg
Bp ip 0 V = 0.9 + 0.005 * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - 0.005 * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let small_t_osc = startup_t_osc
let small_onset = startup_onset
let small_vpp = startup_vpp
let small_hz = startup_hz
let small_ok = startup_ok
let small_done = startup_done
print small_t_osc small_onset small_vpp small_hz small_ok small_done
.endc
.end
