* the same sine with the opposite sign, so that IP - IN first swings low
.param f=403.5meg on={20 / f}
Bp ip 0 V = 0.9 - (time < on ? 0 : 0.15) * sin(2 * pi * f * time)
Bn in 0 V = 0.9 + (time < on ? 0 : 0.15) * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let falling_t_osc = startup_t_osc
let falling_onset = startup_onset
let falling_ok = startup_ok
print falling_t_osc falling_onset falling_ok
.endc
.end
