* one dead step in the middle, at IBIAS_min, at IBIAS_max, at IBIAS_nom, and at every step
V1 a 0 1
R1 a 0 1
.control
op
set numdgt=10
set tuning_low = 0.7764e-6
set tuning_nominal = 0.9404e-6
set tuning_high = 1.204e-6
set tuning_count = 8

let cases = vector(5)
let dead_steps = vector(5)
let dead_steps[0] = 4
let dead_steps[1] = 1
let dead_steps[2] = 8
let dead_steps[3] = 0
let dead_steps[4] = -1
let c = 0
while c lt 5
  let dead = dead_steps[c]
  source $ROOT/design/common/tuning.spice
  let run = 0
  while tuning_done eq 0
    let tuning_hz = 403.5e6 * (tuning_bias / 1e-6)^0.8
    if (run eq dead) or (dead lt 0)
      let tuning_hz = 0
    end
    let tuning_vpp = 0.3
    source $ROOT/design/common/tuning.spice
    let run = run + 1
  end
  let vpp = tuning_amplitude[4]
  let f5 = tuning_f[5]
  echo case{$&c}_bad = $&tuning_bad
  echo case{$&c}_f_low = $&tuning_f_low_mhz
  echo case{$&c}_f_high = $&tuning_f_high_mhz
  echo case{$&c}_f_nom = $&tuning_f_nom_mhz
  echo case{$&c}_vpp4 = $&vpp
  echo case{$&c}_f5 = $&f5
  let c = c + 1
end
.endc
.end
