* behavioural ring in place of the VCO
* Its frequency follows the current that reaches the IBIAS pin during the run,
*   f = ring_f0 (I / ring_i0)^ring_alpha
* so a bias step that does not reach the pin leaves the frequency where it was.
* The ring stands still from ring_dead_from to ring_dead_to. ring_i_swing is
* the I differential peak-to-peak swing, and the tails draw 2 N times the
* pin current.
.subckt vco VDD VSS IBIAS INJENB INJP INJN INJDP INJDN IP IN QP QN
Vsense IBIAS bias 0
Rbias bias VSS 500k
Bsupply VDD VSS I = {2 * ring_ratio_n} * i(Vsense)

* cycles since the start, as the charge on Ccycles
* A constant current charges it exactly under the trapezoidal rule, so the
* phase carries no truncation error between two bias steps.
Bcycles VSS cycles I = time > 0 ? 1e-12 * {ring_f0} * pwr(i(Vsense) / {ring_i0}, {ring_alpha}) : 0
Ccycles cycles VSS 1e-12
Rcycles cycles VSS 1e15

Bon on VSS V = (i(Vsense) >= {ring_dead_from}) && (i(Vsense) <= {ring_dead_to}) ? 0 : 1
Bip IP VSS V = {ring_level} + v(on) * {ring_i_swing / 4} * sin(2 * pi * v(cycles))
Bin IN VSS V = {ring_level} - v(on) * {ring_i_swing / 4} * sin(2 * pi * v(cycles))
Bqp QP VSS V = {ring_level} + v(on) * {ring_i_swing / 4} * sin(2 * pi * v(cycles) - pi / 2)
Bqn QN VSS V = {ring_level} - v(on) * {ring_i_swing / 4} * sin(2 * pi * v(cycles) - pi / 2)
.ends
