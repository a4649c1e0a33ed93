* a burst of 300 mV before startup_from, quiet until 48 periods, then a clean sine
.param f=403.5meg on={48 / f}
Bp ip 0 V = 0.9 + (time < 8n ? 0.15 : time < on ? 0 : 0.15) * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - (time < 8n ? 0.15 : time < on ? 0 : 0.15) * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let before_t_osc = startup_t_osc
let before_onset = startup_onset
let before_ok = startup_ok
print before_t_osc before_onset before_ok
.endc
.end
