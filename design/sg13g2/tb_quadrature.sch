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
.param vdd=$::vdd quadrature_ibias=$::ibias_nom
.options reltol=1e-4
Vdd vdd 0 pwl(0 0 10n \{vdd\})
Vss vss 0 0
Ibias vdd ibias \{quadrature_ibias\}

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
XMREPLOAD cmo cmo vddrep vddrep sg13_lv_pmos w=[device_width $::replica_load_w $::replica_load_fingers] l=[device_length $::replica_load_l] ng=$::replica_load_fingers
[set replica_lines \{\}; for \{set replica_copy 1\} \{$replica_copy <= $::replica_switch_copies\} \{incr replica_copy\} \{lappend replica_lines \\"XMREPSWITCH$replica_copy cmo cmo cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers\\"\}; join $replica_lines \\\\n]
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
XMX1ip cms ip cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers
XMX2ip cms ip cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers
XMX1in cms in cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers
XMX2in cms in cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers
XMX1qp cms qp cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers
XMX2qp cms qp cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers
XMX1qn cms qn cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers
XMX2qn cms qn cms vss sg13_lv_nmos w=[device_width $::mixer_w $::mixer_fingers] l=[device_length $::mixer_l] ng=$::mixer_fingers
)"}
C {code_shown.sym} 1250 -340 0 0 {name=control only_toplevel=false value="* ONE FREE-RUNNING RUN AT IBIAS_NOM
* From the supply ramp with the kick and INJENB high. The run pauses at the end of its
* first window pair and goes on 5 periods at a time until the pair test passes, so a
* settled ring is not simulated further. The step is 12 ps, 1/200 of the period at
* 416 MHz, or 6 ps with step_fine = 1.
*
* The error is the mean delay from a rising zero crossing of IP - IN to the next rising
* zero crossing of QP - QN, as a phase of the period, less 90 degrees, over the settled
* window pair. It is brought into -180 up to 180 degrees, so Q leading I by 90 degrees
* reads -180.
*
* No figure comes from a meas, so no measure can fail and may_fail stays empty. A dead
* ring, a run that does not settle and a window whose Q crossings do not pair one to
* one with the I crossings print err_deg = 180, outside every quadrature limit, and
* f_mhz = 0.

* PAUSE CLOCK
* The pauses watch this ramp, which equals the time, rather than the time itself.
* ngspice places a breakpoint at the time of a stop condition on time, and one such
* breakpoint ended the SKY130 schematic run at tt 25 C and a 6 ps step with Timestep
* too small.
Vclock clock 0 pwl(0 0 1 1)
.control
set num_threads=1

* FORM
* The variable short_form must be set before the deck runs, 0 for the full form and 1
* for the short form of CI. The short form starts its settled windows at 100 ns instead
* of 200 ns and reads windows of 10 cycles instead of 25. Both end a run that has not
* settled after 10 windows. Windows of 10 cycles accepted the SG13G2 schematic ring at
* tt 25 C within 100 ppm of its final frequency, with the quadrature figure within
* 0.001 degree of the full form's.
let bench_short = -1
let bench_short = $short_form
if (bench_short ne 0) and (bench_short ne 1)
  echo error: short_form is neither 0 nor 1: $short_form
  quit 1
end
let bench_start = 200e-9
let bench_cycles = 25
let bench_windows = 10
if bench_short eq 1
  let bench_start = 100e-9
  let bench_cycles = 10
end
set settle_start = $&bench_start
set settle_cycles = $&bench_cycles
let bench_period = 1 / 403.5e6
let bench_stop = bench_start + (bench_cycles * bench_windows + 2) * bench_period

* STEP
source $ROOT/design/common/step.spice

* RUN
save v(ip) v(in) v(qp) v(qn) v(clock)
let bench_check = bench_start + (2 * bench_cycles + 2) * bench_period
stop when v(clock) > $&bench_check
tran $&bench_step $&bench_stop 0 $&bench_step
source $ROOT/design/common/settle.spice
while (settle_ok eq 0) and (bench_check lt bench_stop)
  delete all
  let bench_check = bench_check + 5 * bench_period
  if bench_check lt bench_stop
    stop when v(clock) > $&bench_check
  end
  resume
  source $ROOT/design/common/settle.spice
end
delete all

* MEASURING WINDOW
* The settled window pair widened by a quarter period at each end, so that the
* crossings that bound it lie inside. A run that did not settle is read over as long
* a span at its end, for the swings only.
let bench_end = time[length(time) - 1]
let bench_from = bench_end - 2 * bench_cycles * bench_period
let bench_to = bench_end
if settle_ok eq 1
  let bench_from = settle_end - (2 * bench_cycles + 0.25) / settle_hz
  let bench_to = settle_end + 0.25 / settle_hz
end
set quadrature_start = $&bench_from
set quadrature_stop = $&bench_to
source $ROOT/design/common/quadrature.spice

* FIGURES
* The offsets of the two differences move the rising crossings, so err_deg holds them.
* edges_err_deg, the mean of the rising-edge and falling-edge errors, holds the phase
* alone. It and the offsets are printed for the record.
let err_deg = 180
let edges_err_deg = 180
let f_mhz = 0
if (settle_ok eq 1) and (quadrature_ok eq 1)
  let err_deg = quadrature_err_deg
  let edges_err_deg = quadrature_edges_err_deg
  let f_mhz = quadrature_hz / 1e6
end
let i_vpp_mv = quadrature_i_vpp * 1e3
let q_vpp_mv = quadrature_q_vpp * 1e3
let i_offset_mv = quadrature_i_offset * 1e3
let q_offset_mv = quadrature_q_offset * 1e3
let cycles = quadrature_periods
let sim_ns = bench_end * 1e9
echo err_deg = $&err_deg
echo edges_err_deg = $&edges_err_deg
echo f_mhz = $&f_mhz
echo i_vpp_mv = $&i_vpp_mv
echo q_vpp_mv = $&q_vpp_mv
echo i_offset_mv = $&i_offset_mv
echo q_offset_mv = $&q_offset_mv
echo cycles = $&cycles
echo sim_ns = $&sim_ns
.endc"}
