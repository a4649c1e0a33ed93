* model cgg against the AC gate capacitance, sky130 nfet 2/0.15 um, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-4

Vg g 0 dc 0.6 ac 1
Vd d 0 0.9
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1

.control
op
let model_cgg_ff = @m.x1.msky130_fd_pr__nfet_01v8[cgg] * 1e15
ac lin 1 1e6 1e6
let ac_cgg_ff = -imag(i(Vg)) / (2 * pi * 1e6) * 1e15
print op1.model_cgg_ff ac_cgg_ff
.endc
.end
