* plateaus just above both levels: 21 mV from 12 periods, 91 % from 24, full from 36
.param f=403.5meg a=0.15
Bp ip 0 V = 0.9 + (time < 12 / f ? 0 : time < 24 / f ? 0.0105 : time < 36 / f ? 0.91 * a : a) * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - (time < 12 / f ? 0 : time < 24 / f ? 0.0105 : time < 36 / f ? 0.91 * a : a) * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let above_t_osc = startup_t_osc
let above_onset = startup_onset
let above_ok = startup_ok
print above_t_osc above_onset above_ok
.endc
.end
