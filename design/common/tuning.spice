*ng_script
* The title above makes ngspice run this file as commands in the current
* circuit. Any other title would load it as a new, empty circuit.

* The step state lives in the const plot, like the secant search's, so that
* it outlives the plot of any one analysis.
set tuning_caller = "$curplot"
setplot const

if $?tuning_active eq 0

  * SETTINGS
  * They are read when a sweep starts, with tuning_active unset. A missing
  * or garbled setting ends the run with exit status 1.
  let tuning_min = -1
  let tuning_min = $tuning_low
  let tuning_nom = -1
  let tuning_nom = $tuning_nominal
  let tuning_max = -1
  let tuning_max = $tuning_high
  if (tuning_min le 0) or (tuning_max le tuning_min) or (tuning_nom lt tuning_min) or (tuning_nom gt tuning_max)
    echo "error: tuning_low, tuning_nominal and tuning_high are not a rising range: $tuning_low $tuning_nominal $tuning_high"
    quit 1
  end
  let tuning_steps = -1
  let tuning_steps = $tuning_count
  if (tuning_steps lt 2) or (tuning_steps ne floor(tuning_steps))
    echo "error: tuning_count is not a count of at least 2: $tuning_count"
    quit 1
  end

  * STEPS
  * Step 0 is IBIAS_nom. Steps 1 to tuning_steps run geometrically from
  * IBIAS_min to IBIAS_max, with both ends set exactly.
  let tuning_ibias = vector(tuning_steps + 1)
  let tuning_ibias[0] = tuning_nom
  let tuning_k = 1
  while tuning_k le tuning_steps
    let tuning_ibias[tuning_k] = tuning_min * (tuning_max / tuning_min)^((tuning_k - 1) / (tuning_steps - 1))
    let tuning_k = tuning_k + 1
  end
  let tuning_ibias[1] = tuning_min
  let tuning_ibias[tuning_steps] = tuning_max
  let tuning_f = vector(tuning_steps + 1) * 0
  let tuning_amplitude = vector(tuning_steps + 1) * 0
  let tuning_step = 0
  let tuning_bias = tuning_nom
  let tuning_hz = -1
  let tuning_vpp = -1
  let tuning_done = 0
  set tuning_active

else

  * LAST STEP
  * The caller puts the settled frequency and I swing of the step at
  * tuning_bias into tuning_hz and tuning_vpp, 0 and 0 for a step that did
  * not oscillate or did not settle.
  if (tuning_hz lt 0) or (tuning_vpp lt 0)
    echo "error: tuning_hz and tuning_vpp hold no figure of the last step"
    quit 1
  end
  let tuning_f[tuning_step] = tuning_hz
  let tuning_amplitude[tuning_step] = tuning_vpp
  if tuning_hz eq 0
    let tuning_amplitude[tuning_step] = 0
  end
  let tuning_step = tuning_step + 1
  let tuning_hz = -1
  let tuning_vpp = -1

  if tuning_step le tuning_steps
    let tuning_bias = tuning_ibias[tuning_step]
  else

    * BAD STEPS
    * Every step that reads 0 counts once. A step above IBIAS_min also
    * counts when it is not above the step below it; after a dead step any
    * frequency is above. IBIAS_nom runs apart from the ladder, so it
    * counts only when dead.
    let tuning_bad = 0
    let tuning_k = 0
    while tuning_k le tuning_steps
      if tuning_f[tuning_k] eq 0
        let tuning_bad = tuning_bad + 1
      else
        if tuning_k ge 2
          if tuning_f[tuning_k] le tuning_f[tuning_k - 1]
            let tuning_bad = tuning_bad + 1
          end
        end
      end
      let tuning_k = tuning_k + 1
    end

    * FIGURES
    * A ring dead at IBIAS_min reads f_low 1e6 MHz, above its row's
    * maximum; dead at IBIAS_max or IBIAS_nom it reads 0, below the rows'
    * minimums.
    let tuning_f_low_mhz = 1e6
    if tuning_f[1] gt 0
      let tuning_f_low_mhz = tuning_f[1] / 1e6
    end
    let tuning_f_high_mhz = tuning_f[tuning_steps] / 1e6
    let tuning_f_nom_mhz = tuning_f[0] / 1e6
    let tuning_done = 1
    unset tuning_active
    unlet tuning_k tuning_min tuning_nom tuning_max
  end
end

setplot $tuning_caller
unset tuning_caller
