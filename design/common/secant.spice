*ng_script
* The title above makes ngspice run this file as commands in the current
* circuit. Any other title would load it as a new, empty circuit.

* The search state lives in the const plot, because a vector made in a
* transient's plot is out of reach once the next transient runs.
set secant_caller = "$curplot"
setplot const

if $?secant_active eq 0

  * SETTINGS
  * They are read when a search starts, with secant_active unset. A missing
  * or garbled setting ends the run with exit status 1.
  let secant_goal = -1
  let secant_goal = $secant_target
  if secant_goal le 0
    echo "error: secant_target is not a frequency: $secant_target"
    quit 1
  end
  let secant_window = -1
  let secant_window = $secant_tolerance
  if secant_window le 0
    echo "error: secant_tolerance is not a frequency: $secant_tolerance"
    quit 1
  end
  let secant_min = -1
  let secant_min = $secant_low
  let secant_nom = -1
  let secant_nom = $secant_nominal
  let secant_max = -1
  let secant_max = $secant_high
  if (secant_min le 0) or (secant_nom lt secant_min) or (secant_max lt secant_nom)
    echo "error: secant_low, secant_nominal and secant_high are not a rising range: $secant_low $secant_nominal $secant_high"
    quit 1
  end
  let secant_limit = -1
  let secant_limit = $secant_runs
  if (secant_limit lt 2) or (secant_limit ne floor(secant_limit))
    echo "error: secant_runs is not a count of at least 2: $secant_runs"
    quit 1
  end

  * FIRST RUN AT THE NOMINAL BIAS
  let secant_count = 0
  let secant_bias = secant_nom
  let secant_hz = -1
  let secant_done = 0
  let secant_met = 0
  let secant_first_hz = 0
  let secant_found_hz = 0
  let secant_last_bias = 0
  let secant_last_hz = 0
  set secant_active

else

  * LAST RUN
  * The caller puts the frequency of the run at secant_bias into secant_hz,
  * 0 for a ring that did not settle.
  let secant_valid = secant_hz ge 0
  if secant_valid eq 0
    echo "error: secant_hz holds no frequency of the last run"
    quit 1
  end
  let secant_count = secant_count + 1
  let secant_found_hz = secant_hz
  if secant_count eq 1
    let secant_first_hz = secant_hz
  end

  * END OF THE SEARCH
  if secant_hz eq 0
    let secant_done = 1
  else
    if abs(secant_hz - secant_goal) le secant_window
      let secant_done = 1
      let secant_met = 1
    else
      if secant_count ge secant_limit
        let secant_done = 1
      end
    end
  end

  * NEXT BIAS
  * The second run lies half way, on a log scale, from the nominal bias
  * to the end of the range on the target's side. Later runs take the
  * secant of log frequency against log bias through the last two runs.
  if secant_done eq 0
    let secant_next = secant_bias
    if secant_count eq 1
      if secant_hz lt secant_goal
        let secant_next = sqrt(secant_bias * secant_max)
      else
        let secant_next = sqrt(secant_bias * secant_min)
      end
    else
      let secant_slope = (ln(secant_hz) - ln(secant_last_hz)) / (ln(secant_bias) - ln(secant_last_bias))
      if secant_slope gt 0
        let secant_next = exp(ln(secant_bias) + (ln(secant_goal) - ln(secant_hz)) / secant_slope)
      end
      unlet secant_slope
    end

    * The bias stays inside the datasheet range. A search that is held at
    * the end it stands on, or whose frequency does not rise with the
    * bias, ends there.
    if secant_next gt secant_max
      let secant_next = secant_max
    end
    if secant_next lt secant_min
      let secant_next = secant_min
    end
    if secant_next eq secant_bias
      let secant_done = 1
    else
      let secant_last_bias = secant_bias
      let secant_last_hz = secant_hz
      let secant_bias = secant_next
    end
    unlet secant_next
  end

  let secant_hz = -1
  unlet secant_valid
  if secant_done eq 1
    unset secant_active
  end
end

setplot $secant_caller
unset secant_caller
