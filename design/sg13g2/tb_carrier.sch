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
* The secant search sets carrier_ibias by alterparam before each run.
.param vdd=$::vdd carrier_ibias=$::ibias_nom
.options reltol=1e-4
Vdd vdd 0 pwl(0 0 10n \{vdd\})
Vss vss 0 0
Ibias vdd ibias \{carrier_ibias\}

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
C {code_shown.sym} 1250 -340 0 0 {name=range only_toplevel=false value="tcleval(* SEARCH RANGE FROM THE SIZES FILE
.control
set secant_low = $::ibias_min
set secant_nominal = $::ibias_nom
set secant_high = $::ibias_max
.endc
)"}
C {code_shown.sym} 1250 -160 0 0 {name=control only_toplevel=false value="* SEARCH ON IBIAS FOR 403.5 MHZ
* At most 5 runs, each from the supply ramp with the kick. The first is at IBIAS_nom and
* also gives f_nom_mhz. The search ends at the first run within 50 kHz, after the fifth
* run, at a dead ring, or when it is held at an end of the IBIAS range, and its last
* run is the measuring run. A second run at the IBIAS found would repeat the same
* transient. The step is 12 ps, 1/200 of the period at 416 MHz.
*
* No figure comes from a meas, so no measure can fail and may_fail stays empty. A dead
* ring or a search that ends more than 50 kHz away prints p_supply_uw = 1e6 and
* swing_mvpp = 0. A dead ring also prints f_mhz = 0, and f_nom_mhz = 0 when it is
* dead at IBIAS_nom.
.control
set num_threads=1

* FORM
* The variable short_form must be set before the deck runs, 0 for the full form and 1
* for the short form of CI. The short form starts its settled windows at 150 ns
* instead of 200 ns and reads windows of 15 cycles instead of 25. Both end a run that
* has not settled after 10 windows.
let carrier_short = -1
let carrier_short = $short_form
if (carrier_short ne 0) and (carrier_short ne 1)
  echo error: short_form is neither 0 nor 1: $short_form
  quit 1
end
let carrier_start = 200e-9
let carrier_cycles = 25
let carrier_windows = 10
if carrier_short eq 1
  let carrier_start = 150e-9
  let carrier_cycles = 15
end
set settle_start = $&carrier_start
set settle_cycles = $&carrier_cycles
let carrier_period = 1 / 403.5e6
let carrier_stop = carrier_start + (carrier_cycles * carrier_windows + 2) * carrier_period
let carrier_check = 0

* STEP
source $ROOT/design/common/step.spice

* SEARCH
* A run pauses at the end of its first window pair and goes on 5 periods at a time
* until the pair test passes, so a settled ring is not simulated further.
set secant_target = 403.5e6
set secant_tolerance = 50e3
set secant_runs = 5
source $ROOT/design/common/secant.spice
while secant_done eq 0
  alterparam carrier_ibias = $&secant_bias
  reset
  save v(ip) v(in) v(qp) v(qn) v(vdd) i(vdd)
  let carrier_check = carrier_start + (2 * carrier_cycles + 2) * carrier_period
  stop when time > $&carrier_check
  tran $&bench_step $&carrier_stop 0 $&bench_step
  source $ROOT/design/common/settle.spice
  while (settle_ok eq 0) and (carrier_check lt carrier_stop)
    delete all
    let carrier_check = carrier_check + 5 * carrier_period
    if carrier_check lt carrier_stop
      stop when time > $&carrier_check
    end
    resume
    source $ROOT/design/common/settle.spice
  end
  delete all
  let secant_hz = settle_hz
  source $ROOT/design/common/secant.spice
end

* MEASURING WINDOW
* The settled window pair of the last run, or as long a span at its end when it did
* not settle.
let carrier_hz = settle_hz
let carrier_vpp = settle_vpp
let carrier_t1 = time[length(time) - 1]
let carrier_t0 = carrier_t1 - 2 * carrier_cycles * carrier_period
if settle_ok eq 1
  let carrier_t1 = settle_end
  let carrier_t0 = settle_end - 2 * carrier_cycles / settle_hz
end

* Q SWING OVER THE SAME WINDOW
let carrier_in = (time ge carrier_t0) and (time le carrier_t1)
let carrier_q = v(qp) - v(qn)
let carrier_q_vpp = vecmax(carrier_q * carrier_in - 10 * (1 - carrier_in)) - vecmin(carrier_q * carrier_in + 10 * (1 - carrier_in))
if carrier_q_vpp lt carrier_vpp
  let carrier_vpp = carrier_q_vpp
end

* SUPPLY CURRENT
* Trapezoidal mean of the VDD current over the window. The IBIAS source hangs from
* VDD and the replica has its own supply, so the mean holds the tails and the
* reference halves, and nothing of the replica.
let carrier_n = length(time) - 1
let carrier_supply = -i(vdd)
let carrier_a = carrier_supply[0, carrier_n - 1]
let carrier_b = carrier_supply[1, carrier_n]
let carrier_ta = time[0, carrier_n - 1]
let carrier_tb = time[1, carrier_n]
let carrier_span = (carrier_tb - carrier_ta) * ((carrier_ta ge carrier_t0) and (carrier_tb le carrier_t1))
let carrier_current = mean((carrier_a + carrier_b) / 2 * carrier_span) / mean(carrier_span)
let carrier_power = v(vdd)[carrier_n] * carrier_current

* FIGURES
* The ratio should read N + 1/2, the tails' 2 N IBIAS and the references' IBIAS over
* 2 IBIAS, less the mirrors' own ratio error.
let p_supply_uw = 1e6
let swing_mvpp = 0
if secant_met eq 1
  let p_supply_uw = carrier_power * 1e6
  let swing_mvpp = carrier_vpp * 1e3
end
let ibias_ua = secant_bias * 1e6
let ratio = carrier_current / (2 * secant_bias)
let f_mhz = carrier_hz / 1e6
let offset_khz = abs(carrier_hz - 403.5e6) / 1e3
let f_nom_mhz = secant_first_hz / 1e6
echo p_supply_uw = $&p_supply_uw
echo swing_mvpp = $&swing_mvpp
echo ibias_ua = $&ibias_ua
echo ratio = $&ratio
echo f_mhz = $&f_mhz
echo offset_khz = $&offset_khz
echo f_nom_mhz = $&f_nom_mhz
echo runs = $&secant_count
.endc"}
