* frequency stepped from 400 to 410 MHz at 300 ns, read before and after
.param f1=400meg f2=410meg step=300n
Bp ip 0 V = 0.9 + 0.075 * sin(2 * pi * (time < step ? f1 * time : f1 * step + f2 * (time - step)))
Bn in 0 V = 0.9 - 0.075 * sin(2 * pi * (time < step ? f1 * time : f1 * step + f2 * (time - step)))
.control
set numdgt=10
tran 10p 700n 0 12.19p
set settle_start = 10n
set settle_stop = 300n
source $ROOT/design/common/settle.spice
let before_hz = settle_hz
let before_end = settle_end
let before_ok = settle_ok
print before_hz before_end before_ok
set settle_start = 310n
unset settle_stop
source $ROOT/design/common/settle.spice
let after_hz = settle_hz
let after_ok = settle_ok
print after_hz after_ok
.endc
.end
