v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {vco.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -120 0 0 {name=l0 lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 -60 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=injenb}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=injp}
C {lab_pin.sym} -100 60 0 0 {name=l5 lab=injn}
C {lab_pin.sym} 100 -60 0 1 {name=l6 lab=ip}
C {lab_pin.sym} 100 -20 0 1 {name=l7 lab=in}
C {lab_pin.sym} 100 20 0 1 {name=l8 lab=qp}
C {lab_pin.sym} 100 60 0 1 {name=l9 lab=qn}
C {code_shown.sym} 200 -300 0 0 {name=sources only_toplevel=false value="tcleval(* SUPPLY, BIAS AND INJECTION OFF
Vdd vdd 0 pwl(0 0 10n $::vdd)
Vss vss 0 0
Ibias vdd ibias $::ibias_nom
Venb injenb 0 pwl(0 0 10n $::vdd)
Vmid mid 0 [expr $::vdd / 2]
Rinjp injp mid 100k
Rinjn injn mid 100k

* KICK OF ABOUT 20 MV ON 45 FF INTO IP AFTER THE RAMP
Ikick 0 ip pulse(0 0.9u 20n 0.05n 0.05n 0.95n 1)

* TWO MIXER-SWITCH GATES ON EVERY OUTPUT
Vcm cm 0 $::mixer_cm
XMX1ip cm ip cm vss sky130_fd_pr__nfet_01v8 W=[expr $::mixer_w * $::mixer_fingers] L=$::mixer_l nf=$::mixer_fingers
XMX2ip cm ip cm vss sky130_fd_pr__nfet_01v8 W=[expr $::mixer_w * $::mixer_fingers] L=$::mixer_l nf=$::mixer_fingers
XMX1in cm in cm vss sky130_fd_pr__nfet_01v8 W=[expr $::mixer_w * $::mixer_fingers] L=$::mixer_l nf=$::mixer_fingers
XMX2in cm in cm vss sky130_fd_pr__nfet_01v8 W=[expr $::mixer_w * $::mixer_fingers] L=$::mixer_l nf=$::mixer_fingers
XMX1qp cm qp cm vss sky130_fd_pr__nfet_01v8 W=[expr $::mixer_w * $::mixer_fingers] L=$::mixer_l nf=$::mixer_fingers
XMX2qp cm qp cm vss sky130_fd_pr__nfet_01v8 W=[expr $::mixer_w * $::mixer_fingers] L=$::mixer_l nf=$::mixer_fingers
XMX1qn cm qn cm vss sky130_fd_pr__nfet_01v8 W=[expr $::mixer_w * $::mixer_fingers] L=$::mixer_l nf=$::mixer_fingers
XMX2qn cm qn cm vss sky130_fd_pr__nfet_01v8 W=[expr $::mixer_w * $::mixer_fingers] L=$::mixer_l nf=$::mixer_fingers
)"}
C {code_shown.sym} 200 100 0 0 {name=control only_toplevel=false value="* TRANSIENT AND SETTLED WINDOWS
* The step is at most 1/200 of the shortest period expected here.
.control
set num_threads=1
option reltol=1e-4
save v(ip) v(in) v(qp) v(qn) v(vdd) i(vdd)
tran 5p 400n 0 5p
set settle_start = 150n
source $ROOT/design/common/settle.spice
meas tran supply avg i(vdd) from=300n to=400n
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
.endc"}
