*ng_script
* The title above makes ngspice run this file as commands in the current
* circuit. Any other title would load it as a new, empty circuit.

* INPUTS
* A missing or unreadable input ends the run with exit status 1. Left to
* run on, it would read as a dead ring.
if $?settle_start eq 0
  echo "error: settle_start is not set"
  quit 1
end
let settle_t0 = -1
let settle_t0 = $settle_start
if settle_t0 lt 0
  echo "error: settle_start is not a time: $settle_start"
  quit 1
end

let settle_d = 0
if $?settle_plus
  let settle_d = $settle_plus - $settle_minus
else
  let settle_d = v(ip) - v(in)
end
if length(settle_d) ne length(time)
  echo "error: settle cannot read the output difference"
  quit 1
end

if $?settle_stop
  let settle_t1 = $settle_stop
else
  let settle_t1 = time[length(time) - 1]
end
if $?settle_cycles
  let settle_c = $settle_cycles
else
  let settle_c = 25
end

* RISING ZERO CROSSINGS
* The crossing lies between samples i and i+1. Away from a crossing the
* divisor is offset by one so that it is never zero.
let settle_n = length(settle_d) - 1
let settle_a = settle_d[0, settle_n - 1]
let settle_b = settle_d[1, settle_n]
let settle_ta = time[0, settle_n - 1]
let settle_tb = time[1, settle_n]
let settle_rise = (settle_a lt 0) and (settle_b ge 0) and (settle_ta ge settle_t0) and (settle_tb le settle_t1)
let settle_tc = settle_ta - (settle_tb - settle_ta) * settle_a / ((1 - settle_rise) + settle_rise * (settle_b - settle_a))
let settle_index = vector(settle_n)

* running count of crossings, from the running mean
let settle_count = floor(avg(settle_rise) * (settle_index + 1) + 0.5)
let settle_total = settle_count[settle_n - 1]

* WINDOWS
* first pair and at most 8 more
let settle_limit = floor((settle_total - 1) / settle_c)
if settle_limit gt 10
  let settle_limit = 10
end
let settle_ok = 0
let settle_hz = 0
let settle_vpp = 0
let settle_end = settle_t0
let settle_windows = 0
let settle_last_hz = 0
let settle_last_vpp = 0

if settle_limit ge 1
  let settle_mask = settle_rise * (settle_count eq 1)
  let settle_t_prev = mean(settle_mask * settle_tc) * settle_n
  let settle_i_prev = floor(mean(settle_mask * settle_index) * settle_n + 0.5)
  let settle_t_pair = settle_t_prev
  let settle_i_pair = settle_i_prev
  let settle_k = 0
  while settle_k lt settle_limit
    let settle_k = settle_k + 1
    let settle_mask = settle_rise * (settle_count eq (1 + settle_c * settle_k))
    let settle_t_next = mean(settle_mask * settle_tc) * settle_n
    let settle_i_next = floor(mean(settle_mask * settle_index) * settle_n + 0.5)
    let settle_f = settle_c / (settle_t_next - settle_t_prev)
    let settle_p = vecmax(settle_d[settle_i_prev + 1, settle_i_next]) - vecmin(settle_d[settle_i_prev + 1, settle_i_next])

    * pair test, against the later window
    if settle_k ge 2
      if abs(settle_f - settle_last_hz) le 2e-4 * settle_f
        if abs(settle_p - settle_last_vpp) le 0.01 * settle_p
          let settle_ok = 1
          let settle_hz = 2 * settle_c / (settle_t_next - settle_t_pair)
          let settle_vpp = vecmax(settle_d[settle_i_pair + 1, settle_i_next]) - vecmin(settle_d[settle_i_pair + 1, settle_i_next])
        end
      end
    end

    let settle_last_hz = settle_f
    let settle_last_vpp = settle_p
    let settle_windows = settle_k
    let settle_end = settle_t_next
    if settle_ok eq 1
      break
    end
    let settle_t_pair = settle_t_prev
    let settle_i_pair = settle_i_prev
    let settle_t_prev = settle_t_next
    let settle_i_prev = settle_i_next
  end
end

* CLEAN UP
unlet settle_d settle_a settle_b settle_ta settle_tb settle_rise settle_tc settle_index settle_count settle_mask
unlet settle_t0 settle_t1 settle_c settle_n settle_total settle_limit settle_k settle_f settle_p
unlet settle_t_prev settle_i_prev settle_t_next settle_i_next settle_t_pair settle_i_pair
