* ladders rising by 1 Hz a step, with step 5 equal to step 4, and with step 5 1 Hz below it
V1 a 0 1
R1 a 0 1
.control
op
set numdgt=10
set tuning_low = 0.7764e-6
set tuning_nominal = 0.9404e-6
set tuning_high = 1.204e-6
set tuning_count = 8

* IBIAS_nom far above the ladder, which it is not compared with
source $ROOT/design/common/tuning.spice
let run = 0
while tuning_done eq 0
  let tuning_hz = 400e6 + run
  if run eq 0
    let tuning_hz = 1e9
  end
  let tuning_vpp = 0.3
  source $ROOT/design/common/tuning.spice
  let run = run + 1
end
echo above_bad = $&tuning_bad

source $ROOT/design/common/tuning.spice
let run = 0
while tuning_done eq 0
  let tuning_hz = 400e6 + run
  if run eq 5
    let tuning_hz = 400e6 + 4
  end
  let tuning_vpp = 0.3
  source $ROOT/design/common/tuning.spice
  let run = run + 1
end
echo equal_bad = $&tuning_bad

source $ROOT/design/common/tuning.spice
let run = 0
while tuning_done eq 0
  let tuning_hz = 400e6 + run
  if run eq 5
    let tuning_hz = 400e6 + 3
  end
  let tuning_vpp = 0.3
  source $ROOT/design/common/tuning.spice
  let run = run + 1
end
echo below_bad = $&tuning_bad
.endc
.end
