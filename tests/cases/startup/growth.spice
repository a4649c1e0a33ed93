* growth from 0.6 mV at 10 ns with a 3 ns time constant to a 30 % overshoot, which decays in 8 ns
.param f=403.5meg a=0.15 t0=10n tau=3n peak={1.3 * a} tp={t0 + tau * ln(1.3 * a / 0.3m)}
Bp ip 0 V = 0.9 + (time < t0 ? 0 : time < tp ? 0.3m * exp((time - t0) / tau) : a + (peak - a) * exp(-(time - tp) / 8n)) * sin(2 * pi * f * time)
Bn in 0 V = 0.9 - (time < t0 ? 0 : time < tp ? 0.3m * exp((time - t0) / tau) : a + (peak - a) * exp(-(time - tp) / 8n)) * sin(2 * pi * f * time)
.control
set numdgt=10
tran 10p 500n 0 12.39p
set startup_from = 10n
set startup_windows = 100n
setcs startup_settle = $ROOT/design/common/settle.spice
set settle_cycles = 25
source $ROOT/design/common/startup.spice
let growth_t_osc = startup_t_osc
let growth_onset = startup_onset
let growth_vpp = startup_vpp
let growth_ok = startup_ok
print growth_t_osc growth_onset growth_vpp growth_ok
.endc
.end
