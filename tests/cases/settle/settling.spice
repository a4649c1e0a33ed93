* sine whose amplitude settles with a 50 ns time constant
.param f=403.5meg tau=50n
Bp ip 0 V = 0.9 + 0.075 * (1 - 0.5 * exp(-time / tau)) * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - 0.075 * (1 - 0.5 * exp(-time / tau)) * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 700n 0 12.39p
set settle_start = 10n
source $ROOT/design/common/settle.spice
let settling_hz = settle_hz
let settling_vpp = settle_vpp
let settling_end = settle_end
let settling_windows = settle_windows
let settling_ok = settle_ok
print settling_hz settling_vpp settling_end settling_windows settling_ok
.endc
.end
