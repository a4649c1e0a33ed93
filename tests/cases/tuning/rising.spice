* frequency rising as IBIAS^0.8 over the sky130 range, then falling as IBIAS^-0.5
V1 a 0 1
R1 a 0 1
.control
op
set numdgt=10
set tuning_low = 0.7764e-6
set tuning_nominal = 0.9404e-6
set tuning_high = 1.204e-6
set tuning_count = 8

source $ROOT/design/common/tuning.spice
let run = 0
while tuning_done eq 0
  echo up_bias{$&run} = $&tuning_bias
  let tuning_hz = 403.5e6 * (tuning_bias / 1e-6)^0.8
  let tuning_vpp = 0.3 + run * 0.01
  source $ROOT/design/common/tuning.spice
  let run = run + 1
end
echo up_steps = $&run
echo up_f_low = $&tuning_f_low_mhz
echo up_f_high = $&tuning_f_high_mhz
echo up_f_nom = $&tuning_f_nom_mhz
echo up_bad = $&tuning_bad
let k = 0
while k le 8
  let f = tuning_f[k]
  let vpp = tuning_amplitude[k]
  let ibias = tuning_ibias[k]
  echo up_f{$&k} = $&f
  echo up_vpp{$&k} = $&vpp
  echo up_ibias{$&k} = $&ibias
  let k = k + 1
end

source $ROOT/design/common/tuning.spice
while tuning_done eq 0
  let tuning_hz = 403.5e6 * (1e-6 / tuning_bias)^0.5
  let tuning_vpp = 0.3
  source $ROOT/design/common/tuning.spice
end
echo down_f_low = $&tuning_f_low_mhz
echo down_f_high = $&tuning_f_high_mhz
echo down_f_nom = $&tuning_f_nom_mhz
echo down_bad = $&tuning_bad
.endc
.end
