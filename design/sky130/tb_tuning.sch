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
* The control block sets every step's value by alter.
.param vdd=$::vdd
.options reltol=1e-4
Vdd vdd 0 pwl(0 0 10n \{vdd\})
Vss vss 0 0
Ibias vdd ibias $::ibias_nom

* INJECTION OFF
Venb injenb 0 pwl(0 0 10n \{vdd\})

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
C {code_shown.sym} 1250 -340 0 0 {name=range only_toplevel=false value="tcleval(* BIAS RANGE FROM THE SIZES FILE
.control
set tuning_low = $::ibias_min
set tuning_nominal = $::ibias_nom
set tuning_high = $::ibias_max
.endc
)"}
C {code_shown.sym} 1250 -160 0 0 {name=control only_toplevel=false value="* IBIAS STEPS IN ONE TRANSIENT
* The run starts at IBIAS_nom from the supply ramp and the kick, the quickest start-up,
* then climbs from IBIAS_min to IBIAS_max in 8 geometric steps, so the only downward
* jump is the one after IBIAS_nom. After each step the run pauses, alter sets the Ibias
* source to the next value and the run resumes. The next step's settled windows start
* at the change. The maximum step is 12 ps, 1/200 of the period at 416 MHz, and 6 ps
* with step_fine = 1.
*
* No figure comes from a meas, so no measure can fail and may_fail stays empty. A step
* that does not oscillate or does not settle prints frequency 0 and swing 0 and counts
* in bad_steps. A ring dead at IBIAS_min prints f_low_mhz = 1e6, above its row's
* maximum, and a ring dead at IBIAS_max or IBIAS_nom prints f_high_mhz = 0 or
* f_nom_mhz = 0, below their rows' minimums.
.control
set num_threads=1

* FORM
* The variable short_form must be set before the deck runs, 0 for the full form and 1
* for the short form of CI. The short form starts the first step's windows at 150 ns
* instead of 200 ns and reads windows of 15 cycles instead of 25.
let tuning_short = -1
let tuning_short = $short_form
if (tuning_short ne 0) and (tuning_short ne 1)
  echo error: short_form is neither 0 nor 1: $short_form
  quit 1
end
let tuning_start = 200e-9
let tuning_cycles = 25
let tuning_windows = 10
if tuning_short eq 1
  let tuning_start = 150e-9
  let tuning_cycles = 15
end
set settle_cycles = $&tuning_cycles

* MAXIMUM TIME STEP
source $ROOT/design/common/step.spice

* LENGTH OF A BIAS STEP
* A step ends when two windows agree, after 10 windows, or when a check finds no whole
* window in the step, which means the ring runs below about half the estimated
* frequency or not at all. The estimate is the last settled frequency, or 403.5 MHz. A
* step also ends after the time of 10 windows at 201.75 MHz, so the transient never
* reaches its stop time.
set tuning_count = 8
source $ROOT/design/common/tuning.spice
let tuning_period = 1 / 403.5e6
let tuning_span = 2 * (tuning_windows * tuning_cycles + 2) * tuning_period
let tuning_stop = tuning_start + (tuning_steps + 2) * tuning_span
let tuning_estimate = tuning_period
let tuning_from = tuning_start
let tuning_end = tuning_from + tuning_span
let tuning_check = tuning_from + (2 * tuning_cycles + 2) * tuning_estimate

* SWEEP
alter Ibias dc = $&tuning_bias
save v(ip) v(in)
stop when time > $&tuning_check
tran $&bench_step $&tuning_stop 0 $&bench_step
while tuning_done eq 0
  set settle_start = $&tuning_from
  source $ROOT/design/common/settle.spice
  while (settle_ok eq 0) and (settle_windows gt 0) and (settle_windows lt tuning_windows) and (tuning_check lt tuning_end)
    delete all
    let tuning_check = tuning_check + 5 * tuning_estimate
    if tuning_check gt tuning_end
      let tuning_check = tuning_end
    end
    stop when time > $&tuning_check
    resume
    source $ROOT/design/common/settle.spice
  end
  delete all
  let tuning_hz = settle_hz
  let tuning_vpp = settle_vpp
  source $ROOT/design/common/tuning.spice

  * NEXT STEP
  if tuning_done eq 0
    let tuning_estimate = tuning_period
    if settle_ok eq 1
      let tuning_estimate = 1 / settle_hz
    end
    alter Ibias dc = $&tuning_bias
    let tuning_from = time[length(time) - 1]
    let tuning_end = tuning_from + tuning_span
    let tuning_check = tuning_from + (2 * tuning_cycles + 2) * tuning_estimate
    stop when time > $&tuning_check
    resume
  end
end

* FIGURES
* Steps 1 to 8 climb from IBIAS_min to IBIAS_max. The swing is the I differential
* peak-to-peak voltage of the settled windows.
let f_low_mhz = tuning_f_low_mhz
let f_high_mhz = tuning_f_high_mhz
let f_nom_mhz = tuning_f_nom_mhz
let bad_steps = tuning_bad
echo f_low_mhz = $&f_low_mhz
echo f_high_mhz = $&f_high_mhz
echo f_nom_mhz = $&f_nom_mhz
echo bad_steps = $&bad_steps
let tuning_k = 1
while tuning_k le tuning_steps
  let tuning_value = tuning_f[tuning_k] / 1e6
  echo f\{$&tuning_k\}_mhz = $&tuning_value
  let tuning_value = tuning_amplitude[tuning_k] * 1e3
  echo vpp\{$&tuning_k\}_mv = $&tuning_value
  let tuning_value = tuning_ibias[tuning_k] * 1e6
  echo ibias\{$&tuning_k\}_ua = $&tuning_value
  let tuning_k = tuning_k + 1
end
let tuning_value = tuning_amplitude[0] * 1e3
echo vpp_nom_mv = $&tuning_value
let end_ns = time[length(time) - 1] * 1e9
let step_ps = bench_step * 1e12
echo end_ns = $&end_ns
echo step_ps = $&step_ps
.endc"}
