* a clean sine from the start, read from its peak at 4.25 periods
.param f=403.5meg
Bp ip 0 V = 0.9 + 0.15 * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - 0.15 * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 500n 0 12.39p
let already_from = 4.25 / 403.5e6
set startup_from = $&already_from
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let already_t_osc = startup_t_osc
let already_onset = startup_onset
let already_ok = startup_ok
print already_t_osc already_onset already_from already_ok
.endc
.end
