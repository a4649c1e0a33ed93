* behavioural ring in place of the VCO
* Its frequency follows the bench's IBIAS on the curve
*   f = ring_f0 (I / ring_i0)^ring_alpha (1 + ring_beta ln(I / ring_i0)^2) + ring_jump sgn(I - ring_i0)
* and it stands still below ring_dead_below. ring_i_swing and ring_q_swing are
* the I and Q differential peak-to-peak swings. The tails draw 2 N times the
* current that reaches the IBIAS pin.
.param ring_f = {ring_f0 * pwr(carrier_ibias / ring_i0, ring_alpha) * (1 + ring_beta * pwr(ln(carrier_ibias / ring_i0), 2)) + ring_jump * sgn(carrier_ibias - ring_i0)}
.param ring_on = {carrier_ibias >= ring_dead_below ? 1 : 0}
.subckt vco VDD VSS IBIAS INJENB INJP INJN INJDP INJDN IP IN QP QN
Vsense IBIAS bias 0
Rbias bias VSS 500k
Bsupply VDD VSS I = {2 * ring_ratio_n} * i(Vsense)
Bip IP VSS V = {ring_level} + {ring_on * ring_i_swing / 4} * sin(2 * pi * {ring_f} * time)
Bin IN VSS V = {ring_level} - {ring_on * ring_i_swing / 4} * sin(2 * pi * {ring_f} * time)
Bqp QP VSS V = {ring_level} + {ring_on * ring_q_swing / 4} * sin(2 * pi * {ring_f} * time - pi / 2)
Bqn QN VSS V = {ring_level} - {ring_on * ring_q_swing / 4} * sin(2 * pi * {ring_f} * time - pi / 2)
.ends
