* model cgg against the AC gate capacitance, sg13g2 nmos 2/0.13 um, tt 27 C
* Run beside a copy of the kit's ngspice .spiceinit (OSDI models).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.options reltol=1e-4

Vg g 0 dc 0.6 ac 1
Vd d 0 0.6
X1 d g 0 0 sg13_lv_nmos w=2u l=0.13u

.control
op
let model_cgg_ff = @n.x1.nsg13_lv_nmos[cgg] * 1e15
ac lin 1 1e6 1e6
let ac_cgg_ff = -imag(i(Vg)) / (2 * pi * 1e6) * 1e15
print op1.model_cgg_ff ac_cgg_ff
.endc
.end
