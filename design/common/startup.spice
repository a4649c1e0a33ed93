*ng_script
* The title above makes ngspice run this file as commands in the current
* circuit. Any other title would load it as a new, empty circuit.

* INPUTS
* A missing or unreadable input ends the run with exit status 1. Left to
* run on, it would read as a dead ring.
if $?startup_from eq 0
  echo "error: startup_from is not set"
  quit 1
end
let startup_t0 = -1
let startup_t0 = $startup_from
if startup_t0 lt 0
  echo "error: startup_from is not a time: $startup_from"
  quit 1
end

if $?startup_windows eq 0
  echo "error: startup_windows is not set"
  quit 1
end
let startup_w0 = -1
let startup_w0 = $startup_windows
if startup_w0 lt 0
  echo "error: startup_windows is not a time: $startup_windows"
  quit 1
end

* The settled windows come from the project's settle script, whose path the
* caller gives. A path through $ROOT would not reach this file under signoff,
* which puts the root into the deck's own text only.
if $?startup_settle eq 0
  echo "error: startup_settle is not set"
  quit 1
end

let startup_d = 0
let startup_d = v(ip) - v(in)
if length(startup_d) ne length(time)
  echo "error: startup cannot read the I output difference"
  quit 1
end

* SAMPLE PAIRS
* A level is crossed between samples i and i+1. The pair that holds
* startup_from counts as a crossing when it ends at or above the level, and
* its time is held at startup_from, so a ring that is already large there
* starts at once. Away from a crossing the divisor is offset by one so that
* it is never zero.
let startup_n = length(time) - 1
let startup_a = abs(startup_d)
let startup_aa = startup_a[0, startup_n - 1]
let startup_ab = startup_a[1, startup_n]
let startup_ta = time[0, startup_n - 1]
let startup_tb = time[1, startup_n]
let startup_index = vector(startup_n)
let startup_head = (startup_ta le startup_t0) and (startup_tb gt startup_t0)

* ONSET
* The settled windows start at the later of startup_windows and the time
* when |IP - IN| first reaches 20 mV. Started at the kick, they would spend
* the ten windows that settle reads on the growth and on the bias settling
* after the ramp. 20 mV lies far below 90 % of any swing that meets its row.
let startup_level = 20e-3
let startup_up = (startup_ab ge startup_level) and (startup_tb gt startup_t0) and ((startup_aa lt startup_level) or startup_head)
let startup_inner = startup_up and (startup_aa lt startup_level)
let startup_tc = startup_ta + (startup_tb - startup_ta) * (startup_level - startup_aa) / ((1 - startup_inner) + startup_inner * (startup_ab - startup_aa))
let startup_tc = startup_tc + (startup_t0 - startup_tc) * (startup_tc lt startup_t0)
let startup_count = floor(avg(startup_up) * (startup_index + 1) + 0.5)
let startup_onset = -1
let startup_total = startup_count[startup_n - 1]
if startup_total ge 1
  let startup_onset = mean(startup_up * (startup_count eq 1) * startup_tc) * startup_n
end

* SETTLED WINDOWS
* settle reads at most 10 windows, so a ring not settled after the tenth
* never will be in this run.
let startup_done = 0
let startup_ok = 0
let startup_t_osc = 0
let startup_vpp = 0
let startup_hz = 0
if startup_onset ge 0
  let startup_w0 = startup_w0 + (startup_onset - startup_w0) * (startup_onset gt startup_w0)
  set settle_start = $&startup_w0
  let settle_ok = -1
  source $startup_settle
  if settle_ok lt 0
    echo "error: the settle script did not run: $startup_settle"
    quit 1
  end
  if settle_windows ge 10
    let startup_done = 1
  end
  if settle_ok eq 1
    let startup_done = 1
    let startup_ok = 1
    let startup_vpp = settle_vpp
    let startup_hz = settle_hz
  end
end

* 90 % OF THE SETTLED AMPLITUDE
* The amplitude is the envelope of |IP - IN|, and the settled amplitude is
* half the settled peak-to-peak. The first crossing always exists, because
* the settled windows reach it.
if startup_ok eq 1
  let startup_level = 0.45 * startup_vpp
  let startup_up = (startup_ab ge startup_level) and (startup_tb gt startup_t0) and ((startup_aa lt startup_level) or startup_head)
  let startup_inner = startup_up and (startup_aa lt startup_level)
  let startup_tc = startup_ta + (startup_tb - startup_ta) * (startup_level - startup_aa) / ((1 - startup_inner) + startup_inner * (startup_ab - startup_aa))
  let startup_tc = startup_tc + (startup_t0 - startup_tc) * (startup_tc lt startup_t0)
  let startup_count = floor(avg(startup_up) * (startup_index + 1) + 0.5)
  let startup_t_osc = mean(startup_up * (startup_count eq 1) * startup_tc) * startup_n - startup_t0
end

* CLEAN UP
unlet startup_t0 startup_w0 startup_d startup_n startup_a startup_aa startup_ab startup_ta startup_tb startup_index startup_head
unlet startup_level startup_up startup_inner startup_tc startup_count startup_total
