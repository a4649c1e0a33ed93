* sine of 300 mV switched on at a rising zero crossing at 20 periods
.param f=403.5meg on={20 / f}
Bp ip 0 V = 0.9 + (time < on ? 0 : 0.15) * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - (time < on ? 0 : 0.15) * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let step_t_osc = startup_t_osc
let step_onset = startup_onset
let step_vpp = startup_vpp
let step_hz = startup_hz
let step_ok = startup_ok
let step_done = startup_done
let step_end = settle_end
print step_t_osc step_onset step_vpp step_hz step_ok step_done step_end
set startup_windows = 20n
source $ROOT/design/common/startup.spice
let early_t_osc = startup_t_osc
let early_end = settle_end
print early_t_osc early_end
.endc
.end
