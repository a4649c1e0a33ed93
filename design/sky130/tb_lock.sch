v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -120 0 -160 {}
N 0 180 0 220 {}
N -100 -60 -140 -60 {}
N -100 -20 -140 -20 {}
N -100 20 -140 20 {}
N -100 60 -140 60 {}
N -100 100 -140 100 {}
N -100 140 -140 140 {}
N 100 -60 140 -60 {}
N 100 -20 140 -20 {}
N 100 20 140 20 {}
N 100 60 140 60 {}
C {vco.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -160 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} 0 220 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -140 -60 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -140 -20 0 0 {name=l3 lab=injenb}
C {lab_pin.sym} -140 20 0 0 {name=l4 lab=injp}
C {lab_pin.sym} -140 60 0 0 {name=l5 lab=injn}
C {lab_pin.sym} -140 100 0 0 {name=l6 lab=injdp}
C {lab_pin.sym} -140 140 0 0 {name=l7 lab=injdn}
C {lab_pin.sym} 140 -60 0 1 {name=l8 lab=ip}
C {lab_pin.sym} 140 -20 0 1 {name=l9 lab=in}
C {lab_pin.sym} 140 20 0 1 {name=l10 lab=qp}
C {lab_pin.sym} 140 60 0 1 {name=l11 lab=qn}
T {DEVICE UNDER TEST} -100 -260 0 0 0.4 0.4 {}
C {code_shown.sym} 300 -340 0 0 {name=sources only_toplevel=false value="tcleval(* SUPPLY AND BIAS
* The secant search sets lock_ibias by alterparam before each run.
.param vdd=$::vdd lock_ibias=$::ibias_nom
.options reltol=1e-4
Vdd vdd 0 pwl(0 0 10n \{vdd\})
Vss vss 0 0
Ibias vdd ibias \{lock_ibias\}

* OFFSET OF THE ROW
* signoff gives offset_mhz as a .param, which the control block can read only
* from a device. The deck holds no default, so a run without it stops.
Voffset offset 0 \{offset_mhz\}

* INJECTION ENABLED
Venb injenb 0 0

* MIXER-SWITCH BIAS REPLICA
* The replica has a supply of its own, so its current stays out of the VCO power.
* Vddrep does not ramp, but the start of the ring still moves the replica. With 1 pF
* holding capacitors the settled frequency moved by 176 kHz on SG13G2 between windows
* started at 500 ns and at 1.3 us (tt 37 C, 15 fF per output). With 0.1 pF it stays
* within 5 kHz of its final value from 200 ns on both kits, and the final value moved
* by at most 3 kHz.
Vddrep vddrep 0 \{vdd\}
XMREPLOAD cmo cmo vddrep vddrep sky130_fd_pr__pfet_01v8 W=[device_width $::replica_load_w $::replica_load_fingers] L=[device_length $::replica_load_l] nf=$::replica_load_fingers
[set replica_lines \{\}; for \{set replica_copy 1\} \{$replica_copy <= $::replica_switch_copies\} \{incr replica_copy\} \{lappend replica_lines \\"XMREPSWITCH$replica_copy cmo cmo cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers\\"\}; join $replica_lines \\\\n]
Ireplica cms 0 $::replica_current
Ccmo cmo 0 0.1p
Ccms cms 0 0.1p

* INJECTION SOURCE NETWORKS
Rinjp injp cmo $::injection_r
Cinjp injp cmo $::injection_c
Rinjn injn cmo $::injection_r
Cinjn injn cmo $::injection_c
Rinjdp injdp cmo $::injection_r
Cinjdp injdp cmo $::injection_c
Rinjdn injdn cmo $::injection_r
Cinjdn injdn cmo $::injection_c

* INJECTION SIGNAL, 0.5 UA PEAK INTO INJP AND OUT OF INJN
* Both sources start at zero. The control block gives them their amplitude and
* start once the search has met its target.
Iinjp cmo injp sin(0 0 403.5e6 0 0 0)
Iinjn injn cmo sin(0 0 403.5e6 0 0 0)

* KICK OF ABOUT 20 MV ON 45 FF INTO IP AFTER THE RAMP
Ikick 0 ip pulse(0 0.9u 20n 0.05n 0.05n 0.95n 1)

* TWO MIXER-SWITCH GATES ON EVERY OUTPUT
XMX1ip cms ip cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
XMX2ip cms ip cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
XMX1in cms in cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
XMX2in cms in cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
XMX1qp cms qp cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
XMX2qp cms qp cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
XMX1qn cms qn cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
XMX2qn cms qn cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
)"}
C {code_shown.sym} 1250 -340 0 0 {name=range only_toplevel=false value="tcleval(* SEARCH RANGE FROM THE SIZES FILE
.control
set secant_low = $::ibias_min
set secant_nominal = $::ibias_nom
set secant_high = $::ibias_max
.endc
)"}
C {code_shown.sym} 1250 -160 0 0 {name=control only_toplevel=false value="* SEARCH FOR THE FREE-RUNNING OFFSET, THEN INJECTION
* The search on IBIAS has INJENB low and no injection, and aims at 403.5 MHz plus
* offset_mhz within 50 kHz in at most 5 runs, each from the supply ramp with the kick.
* It ends at the first run within 50 kHz, after the fifth run, at a dead ring, or when
* it is held at an end of the IBIAS range. When it meets its target, its last run goes
* on from the pause that accepted the settled pair with 0.5 uA peak at 403.5 MHz into
* INJP and out of INJN, and the error is read 2.0 to 2.5 us after that start. The
* step is 12 ps, 1/200 of the period at 416 MHz, or 6 ps with step_fine = 1.
*
* No figure comes from a meas, so no measure can fail and may_fail stays empty. A
* search that misses its target or meets a dead ring runs no injection and prints
* f_err_ppm = 1e6, quadrature_deg = 180 and injp_mvpp = 0. A ring that dies under
* injection prints the same f_err_ppm and quadrature_deg. A dead ring in the search
* prints offset_mhz = -403.5.
.control
set num_threads=1

* FORM
* The variable short_form must be set before the deck runs, 0 for the full form and 1
* for the short form of CI. The short form starts its settled windows at 150 ns
* instead of 200 ns and reads windows of 15 cycles instead of 25. Both end a run that
* has not settled after 10 windows. The variable step_fine, 0 when unset, halves the
* step for the step check.
let lock_short = -1
let lock_short = $short_form
if (lock_short ne 0) and (lock_short ne 1)
  echo error: short_form is neither 0 nor 1: $short_form
  quit 1
end
* The netlist check refuses any question mark, so an unset step_fine is found by
* comparing its text, behind one letter, with that letter alone. ngspice then prints
* that step_fine does not exist, which signoff takes for an error, so signoff must
* always set it.
let lock_fine = 0
strcmp lock_fine_given x$step_fine x
if $lock_fine_given ne 0
  let lock_fine = -1
  let lock_fine = $step_fine
end
if (lock_fine ne 0) and (lock_fine ne 1)
  echo error: step_fine is neither 0 nor 1: $step_fine
  quit 1
end
let lock_start = 200e-9
let lock_cycles = 25
let lock_windows = 10
if lock_short eq 1
  let lock_start = 150e-9
  let lock_cycles = 15
end
set settle_start = $&lock_start
set settle_cycles = $&lock_cycles
let lock_period = 1 / 403.5e6
let lock_settle_stop = lock_start + (lock_cycles * lock_windows + 2) * lock_period
let lock_step = 12e-12 / (1 + lock_fine)

* The transient is long enough for the injection after a pause at the last check, and
* every run pauses well before its end.
let lock_stop = lock_settle_stop + 2.5e-6 + 5 * lock_period

* SEARCH
let lock_offset = @voffset[dc]
let lock_goal = 403.5e6 + lock_offset * 1e6
set secant_target = $&lock_goal
set secant_tolerance = 50e3
set secant_runs = 5
source $ROOT/design/common/secant.spice
let lock_simulated = 0
while secant_done eq 0
  alterparam lock_ibias = $&secant_bias
  reset
  save v(ip) v(in) v(qp) v(qn) v(injp)
  let lock_check = lock_start + (2 * lock_cycles + 2) * lock_period
  stop when time > $&lock_check
  tran $&lock_step $&lock_stop 0 $&lock_step
  source $ROOT/design/common/settle.spice
  while (settle_ok eq 0) and (lock_check lt lock_settle_stop)
    delete all
    let lock_check = lock_check + 5 * lock_period
    if lock_check gt lock_settle_stop
      let lock_check = lock_settle_stop
    end
    stop when time > $&lock_check
    resume
    source $ROOT/design/common/settle.spice
  end
  delete all
  let lock_simulated = lock_simulated + time[length(time) - 1]
  let secant_hz = settle_hz
  source $ROOT/design/common/secant.spice
end

* INJECTION
let lock_inject = 0
let f_err_ppm = 1e6
let quadrature_deg = 180
let injp_mvpp = 0
let f_mhz = 0
if secant_met eq 1
  let lock_inject = time[length(time) - 1]
  alter @iinjp[sin] = [ 0 0.5e-6 403.5e6 $&lock_inject 0 0 ]
  alter @iinjn[sin] = [ 0 0.5e-6 403.5e6 $&lock_inject 0 0 ]
  let lock_window_from = lock_inject + 2.0e-6
  let lock_window_to = lock_inject + 2.5e-6
  stop when time > $&lock_window_to
  resume
  delete all
  let lock_simulated = lock_simulated + time[length(time) - 1] - lock_inject
  set lock_from = $&lock_window_from
  set lock_to = $&lock_window_to
  set lock_reference = 403.5e6
  source $ROOT/design/common/lock.spice
  let f_err_ppm = lock_ppm
  let quadrature_deg = lock_quad_deg
  let injp_mvpp = lock_injp_vpp * 1e3
  let f_mhz = lock_hz / 1e6
end

* FIGURES
let offset_mhz = (secant_found_hz - 403.5e6) / 1e6
let ibias_ua = secant_bias * 1e6
let inject_ns = lock_inject * 1e9
let sim_ns = lock_simulated * 1e9
let step_ps = lock_step * 1e12
echo f_err_ppm = $&f_err_ppm
echo offset_mhz = $&offset_mhz
echo injp_mvpp = $&injp_mvpp
echo quadrature_deg = $&quadrature_deg
echo f_mhz = $&f_mhz
echo ibias_ua = $&ibias_ua
echo runs = $&secant_count
echo inject_ns = $&inject_ns
echo sim_ns = $&sim_ns
echo step_ps = $&step_ps
.endc"}
