*ng_script
* The title above makes ngspice run this file as commands in the current
* circuit. Any other title would load it as a new, empty circuit.

* INPUTS
* A missing or unreadable input ends the run with exit status 1. Left to
* run on, it would read as a dead ring.
if $?lock_from eq 0
  echo "error: lock_from is not set"
  quit 1
end
let lock_t0 = -1
let lock_t0 = $lock_from
if lock_t0 lt 0
  echo "error: lock_from is not a time: $lock_from"
  quit 1
end
if $?lock_to eq 0
  echo "error: lock_to is not set"
  quit 1
end
let lock_t1 = -1
let lock_t1 = $lock_to
if lock_t1 le lock_t0
  echo "error: lock_to is not a time after lock_from: $lock_to"
  quit 1
end
if $?lock_reference eq 0
  echo "error: lock_reference is not set"
  quit 1
end
let lock_f = -1
let lock_f = $lock_reference
if lock_f le 0
  echo "error: lock_reference is not a frequency: $lock_reference"
  quit 1
end
if time[length(time) - 1] lt lock_t1
  echo "error: the run ends before lock_to"
  quit 1
end

let lock_i = 0
let lock_i = v(ip) - v(in)
let lock_q = 0
let lock_q = v(qp) - v(qn)
let lock_injp = 0
let lock_injp = v(injp)
if (length(lock_i) ne length(time)) or (length(lock_q) ne length(time)) or (length(lock_injp) ne length(time))
  echo "error: lock cannot read ip, in, qp, qn and injp"
  quit 1
end

* RISING ZERO CROSSINGS
* The crossing lies between samples i and i+1. Away from a crossing the
* divisor is 1. Adding 1 to the step instead loses a step below 1e-16 V,
* which a dead ring's round-off gives, and the divide then fails.
let lock_n = length(time) - 1
let lock_ta = time[0, lock_n - 1]
let lock_tb = time[1, lock_n]
let lock_a = lock_i[0, lock_n - 1]
let lock_b = lock_i[1, lock_n]
let lock_rise = (lock_a lt 0) and (lock_b ge 0)
let lock_ti = lock_ta - (lock_tb - lock_ta) * lock_a / (lock_rise * (lock_b - lock_a) + (1 - lock_rise))
let lock_a = lock_q[0, lock_n - 1]
let lock_b = lock_q[1, lock_n]
let lock_rise_q = (lock_a lt 0) and (lock_b ge 0)
let lock_tq = lock_ta - (lock_tb - lock_ta) * lock_a / (lock_rise_q * (lock_b - lock_a) + (1 - lock_rise_q))

* I CROSSINGS IN THE WINDOW
let lock_mask = lock_rise and (lock_ti ge lock_t0) and (lock_ti le lock_t1)
let lock_count = floor(mean(lock_mask) * lock_n + 0.5)
let lock_first = vecmin(lock_mask * lock_ti + (1 - lock_mask) * (lock_t1 + 1))
let lock_last = vecmax(lock_mask * lock_ti + (1 - lock_mask) * (lock_t0 - 1))
let lock_i_sum = mean(lock_mask * lock_ti) * lock_n

* Q CROSSINGS AFTER THE FIRST I CROSSING
* Each Q crossing in (first, last] follows one I crossing other than the
* last, as long as Q lags I by less than a period. The error is brought
* into -180 up to 180 degrees.
let lock_mask_q = lock_rise_q and (lock_tq gt lock_first) and (lock_tq le lock_last)
let lock_count_q = floor(mean(lock_mask_q) * lock_n + 0.5)
let lock_q_sum = mean(lock_mask_q * lock_tq) * lock_n

* FIGURES
* Fewer than two I crossings is a dead ring, which reads 1e6 ppm. Such a
* ring, or Q crossings that do not pair with the I crossings, reads a
* quadrature error of 180 degrees. Both lie outside every limit.
let lock_ok = 0
let lock_hz = 0
let lock_ppm = 1e6
let lock_quad_deg = 180
let lock_cycles = 0
if lock_count ge 2
  let lock_ok = 1
  let lock_cycles = lock_count - 1
  let lock_hz = lock_cycles / (lock_last - lock_first)
  let lock_ppm = abs(lock_hz / lock_f - 1) * 1e6
  if lock_count_q eq lock_cycles
    let lock_delay = lock_q_sum / lock_count_q - (lock_i_sum - lock_last) / lock_cycles
    let lock_quad_deg = 360 * lock_delay * lock_hz - 90
    if lock_quad_deg gt 180
      let lock_quad_deg = lock_quad_deg - 360
    end
    unlet lock_delay
  end
end

* INJP SWING
let lock_in = (time ge lock_t0) and (time le lock_t1)
let lock_injp_vpp = vecmax(lock_injp * lock_in - 10 * (1 - lock_in)) - vecmin(lock_injp * lock_in + 10 * (1 - lock_in))

* CLEAN UP
unlet lock_i lock_q lock_injp lock_n lock_ta lock_tb lock_a lock_b lock_rise lock_ti lock_rise_q lock_tq
unlet lock_mask lock_count lock_first lock_last lock_i_sum lock_mask_q lock_count_q lock_q_sum lock_in
unlet lock_t0 lock_t1 lock_f
