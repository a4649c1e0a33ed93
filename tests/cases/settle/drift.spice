* sine whose frequency rises by 0.1 % in each window
.param f=403.5meg slope=6.5e12
Bp ip 0 V = 0.9 + 0.075 * sin(2 * pi * (f * time + 0.5 * slope * time * time))
Bn in 0 V = 0.9 - 0.075 * sin(2 * pi * (f * time + 0.5 * slope * time * time))
.control
set numdgt=10
tran 10p 700n 0 12.39p
set settle_start = 10n
source $ROOT/design/common/settle.spice
let drift_hz = settle_hz
let drift_vpp = settle_vpp
let drift_windows = settle_windows
let drift_ok = settle_ok
let drift_last_hz = settle_last_hz
print drift_hz drift_vpp drift_windows drift_ok drift_last_hz
.endc
.end
