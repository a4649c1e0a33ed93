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
Vdd vdd 0 pwl(0 0 10n $::vdd)
Vss vss 0 0
Ibias vdd ibias $::ibias_nom

* INJECTION OFF
Venb injenb 0 pwl(0 0 10n $::vdd)

* MIXER-SWITCH BIAS REPLICA
* The replica has a supply of its own, so its current stays out of the VCO power.
* Vddrep does not ramp, so the replica starts at its operating point. Its holding
* capacitors stay at 1 pF, because at its microamp current 10 pF drifted the ring by
* 0.05 % a window for 400 ns on SG13G2, past the settling test.
Vddrep vddrep 0 $::vdd
XMREPLOAD cmo cmo vddrep vddrep sky130_fd_pr__pfet_01v8 W=[device_width $::replica_load_w $::replica_load_fingers] L=[device_length $::replica_load_l] nf=$::replica_load_fingers
[set replica_lines \{\}; for \{set replica_copy 1\} \{$replica_copy <= $::replica_switch_copies\} \{incr replica_copy\} \{lappend replica_lines \\"XMREPSWITCH$replica_copy cmo cmo cms vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers\\"\}; join $replica_lines \\\\n]
Ireplica cms 0 $::replica_current
Ccmo cmo 0 1p
Ccms cms 0 1p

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

* SWITCH PROBE
* The probe has terminals of its own, so it loads no node of the ring.
Vprobe_gate probe_gate 0 0
Vprobe_source probe_source 0 0
Vprobe probe_drain probe_source 10m
XMPROBE probe_drain probe_gate probe_source vss sky130_fd_pr__nfet_01v8 W=[device_width $::mixer_w $::mixer_fingers] L=[device_length $::mixer_l] nf=$::mixer_fingers
)"}
C {code_shown.sym} 1250 -340 0 0 {name=control only_toplevel=false value="* TRANSIENT AND SETTLED WINDOWS
* The step is at most 1/200 of the shortest period expected here.
.control
set num_threads=1
option reltol=1e-4
save v(ip) v(in) v(qp) v(qn) v(vdd) i(vdd) v(cmo) v(cms) i(vprobe)
tran 5p 1200n 0 5p
set settle_start = 500n
source $ROOT/design/common/settle.spice
meas tran supply avg i(vdd) from=1100n to=1200n
let power = -supply * v(vdd)[length(time) - 1]
if settle_ok > 0
  let f_mhz = settle_hz / 1e6
  let swing_mvpp = settle_vpp * 1e3
else
  let f_mhz = 0
  let swing_mvpp = 0
end
let power_uw = power * 1e6
echo f_mhz = $&f_mhz
echo swing_mvpp = $&swing_mvpp
echo power_uw = $&power_uw
echo settled = $&settle_ok

* MIXER-SWITCH BIAS
* These figures are read over the power window, 1100n to 1200n, not the settled windows.
meas tran cm_out avg v(cmo) from=1100n to=1200n
meas tran cm_switch avg v(cms) from=1100n to=1200n
meas tran gate_high max v(ip) from=1100n to=1200n
meas tran gate_low min v(ip) from=1100n to=1200n
echo cm_out = $&cm_out
echo cm_switch = $&cm_switch

* SWITCH ON-OFF RATIO
* The probe is read in two operating points after the run, with its source at the
* switch level and its gate at the highest and then the lowest IP of the window.
* The operating point sees the supply ramp at zero, so the ring is off there and
* only the probe's own sources set it.
set gate_high = $&gate_high
set gate_low = $&gate_low
set cm_switch = $&cm_switch
alter vprobe_source dc=$cm_switch
alter vprobe_gate dc=$gate_high
op
let probe_on = -i(vprobe)
set probe_on = $&probe_on
alter vprobe_gate dc=$gate_low
op
let probe_off = -i(vprobe)
if probe_off > 0
  let switch_on_off = $probe_on / probe_off
else
  let switch_on_off = 0
end
echo switch_on_off = $&switch_on_off
.endc"}
