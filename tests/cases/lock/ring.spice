* behavioural ring in place of the VCO
* Its free-running frequency follows the bench's IBIAS on the curve
*   f = ring_f0 (I / ring_i0)^ring_alpha (1 + ring_beta ln(I / ring_i0)^2) + ring_jump sgn(I - ring_i0)
* and it stands still below ring_dead_below. With ring_locks = 1 it moves to
* exactly 403.5 MHz once INJP - INJN first exceeds 4 mV, with Q lagging I by
* 90 + ring_skew degrees. ring_i_swing and ring_q_swing are the I and Q
* differential peak-to-peak swings.
.param ring_f = {ring_f0 * pwr(lock_ibias / ring_i0, ring_alpha) * (1 + ring_beta * pwr(ln(lock_ibias / ring_i0), 2)) + ring_jump * sgn(lock_ibias - ring_i0)}
.param ring_on = {lock_ibias >= ring_dead_below ? 1 : 0}
.param ring_lag = {(90 + ring_skew) * 3.14159265358979 / 180}
.subckt vco VDD VSS IBIAS INJENB INJP INJN INJDP INJDN IP IN QP QN
Vsense IBIAS bias 0
Rbias bias VSS 500k

* INJECTION SEEN
* The node seen charges to 1 V within about 2 ns of the first excursion and
* holds there.
Bseen VSS seen I = {ring_locks} * 1m * (abs(v(INJP) - v(INJN)) > 4m) * (v(seen) < 1)
Cseen seen VSS 1p
Rseen seen VSS 1e12

* OUTPUTS
Bip IP VSS V = {ring_level} + {ring_on * ring_i_swing / 4} * (v(seen) > 0.5 ? sin(2 * pi * 403.5e6 * time) : sin(2 * pi * {ring_f} * time))
Bin IN VSS V = {ring_level} - {ring_on * ring_i_swing / 4} * (v(seen) > 0.5 ? sin(2 * pi * 403.5e6 * time) : sin(2 * pi * {ring_f} * time))
Bqp QP VSS V = {ring_level} + {ring_on * ring_q_swing / 4} * (v(seen) > 0.5 ? sin(2 * pi * 403.5e6 * time - {ring_lag}) : sin(2 * pi * {ring_f} * time - pi / 2))
Bqn QN VSS V = {ring_level} - {ring_on * ring_q_swing / 4} * (v(seen) > 0.5 ? sin(2 * pi * 403.5e6 * time - {ring_lag}) : sin(2 * pi * {ring_f} * time - pi / 2))
.ends
