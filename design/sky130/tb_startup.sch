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
.param vdd=$::vdd
.options reltol=1e-4
Vdd vdd 0 pwl(0 0 10n \{vdd\})
Vss vss 0 0
Ibias vdd ibias $::ibias_min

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

* KICK OF ABOUT 0.4 MV ON 40 FF INTO IP AT THE END OF THE RAMP
* 15 nA for 1 ns puts 15 aC on IP, near the kT/C noise of an output node. The kick comes
* at the end of the ramp because noise drives the ring from then on, and a later kick
* would add a wait that no chip has.
Ikick 0 ip pulse(0 15n 10n 0.05n 0.05n 0.95n 1)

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
C {code_shown.sym} 1250 -340 0 0 {name=control only_toplevel=false value="* START-UP FROM A KICK AT THE NOISE LEVEL
* One run from the supply ramp at IBIAS_min, the slowest start. t_osc_ns runs from the end
* of the ramp at 10 ns to the first time that |IP - IN| reaches 90 % of half the settled
* peak-to-peak, so the amplitude is the envelope of the differential output. The final
* value comes from the first settled window pair. The step is 12 ps, 1/200 of the period
* at 416 MHz, and 6 ps with step_fine = 1.
*
* No figure comes from a meas, so no measure can fail and may_fail stays empty. A ring
* that never reaches 20 mV, or whose windows do not settle within the ten windows that
* settle reads or by the end of the run at 1.2 us, prints t_osc_ns = 1e6, vpp_mv = 0,
* f_mhz = 0 and settled = 0.
.control
set num_threads=1

* FORM
* The variable short_form must be set before the deck runs, 0 for the full form and 1
* for the short form of CI. The short form reads windows of 15 cycles instead of 25.
* Both forms end the run at the first settled pair.
let startup_short = -1
let startup_short = $short_form
if (startup_short ne 0) and (startup_short ne 1)
  echo error: short_form is neither 0 nor 1: $short_form
  quit 1
end
let startup_cycles = 25
if startup_short eq 1
  let startup_cycles = 15
end
set settle_cycles = $&startup_cycles

* STEP
source $ROOT/design/common/step.spice

* RUN
* The settled windows start at 100 ns, or later when the ring reaches 20 mV later. After
* the ramp the tail bias takes about 250 ns to bring the frequency within 0.02 % from one
* window to the next, and windows started at the kick used up all ten in the short form
* on the SG13G2 schematic at ff 45 C. The run pauses where the first window pair could end at 403.5 MHz and goes
* on 5 periods at a time until the pair test passes or settle has read its ten windows.
* The end at 1.2 us leaves room for the windows after a start near 500 ns.
set startup_from = 10n
set startup_windows = 100n
* setcs, because set would look up $ROOT in lower case outside signoff.
setcs startup_settle = $ROOT/design/common/settle.spice
let startup_period = 1 / 403.5e6
let startup_end = 1.2e-6
let startup_check = 100e-9 + (2 * startup_cycles + 2) * startup_period
save v(ip) v(in)
stop when time > $&startup_check
tran $&bench_step $&startup_end 0 $&bench_step
source $ROOT/design/common/startup.spice
while (startup_done eq 0) and (startup_check lt startup_end)
  delete all
  let startup_check = startup_check + 5 * startup_period
  if startup_check lt startup_end
    stop when time > $&startup_check
  end
  resume
  source $ROOT/design/common/startup.spice
end
delete all

* FIGURES
let t_osc_ns = 1e6
let vpp_mv = 0
let f_mhz = 0
let onset_ns = 1e6
if startup_ok eq 1
  let t_osc_ns = startup_t_osc * 1e9
  let vpp_mv = startup_vpp * 1e3
  let f_mhz = startup_hz / 1e6
end
if startup_onset ge 0
  let onset_ns = (startup_onset - 10e-9) * 1e9
end
let settled = startup_ok
let sim_ns = time[length(time) - 1] * 1e9
echo t_osc_ns = $&t_osc_ns
echo vpp_mv = $&vpp_mv
echo f_mhz = $&f_mhz
echo onset_ns = $&onset_ns
echo settled = $&settled
echo sim_ns = $&sim_ns
.endc"}
