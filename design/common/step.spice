*ng_script
* The title above makes ngspice run this file as commands in the current
* circuit. Any other title would load it as a new, empty circuit.

* MAXIMUM STEP
* 12 ps is 1/200 of the period at 416 MHz. step_fine = 1 halves it for the
* step check, and an unset step_fine reads as 0.
let bench_step = 12e-12
if $?step_fine
  let step_half = -1
  let step_half = $step_fine
  if (step_half ne 0) and (step_half ne 1)
    echo "error: step_fine is neither 0 nor 1: $step_fine"
    quit 1
  end
  if step_half eq 1
    let bench_step = 6e-12
  end
  unlet step_half
end
