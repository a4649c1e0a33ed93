* clean ring, startup_settle naming a script that is not settle
.param f=403.5meg
Bp ip 0 V = 0.9 + 0.15 * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - 0.15 * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 200n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/tests/cases/startup/stand_in.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let wrong_settle_ok = startup_ok
print wrong_settle_ok
.endc
.end
