* behavioural ring in place of the VCO
* I runs at ring_f0 plus ring_slope times the time, so a ring_slope other
* than 0 never settles, and Q lags I by ring_lag degrees. ring_i_swing and
* ring_q_swing are the differential peak-to-peak swings. The ring stands
* still below ring_dead_below.
.param ring_on = {quadrature_ibias >= ring_dead_below ? 1 : 0}
.subckt vco VDD VSS IBIAS INJENB INJP INJN INJDP INJDN IP IN QP QN
Rbias IBIAS VSS 500k
Bip IP VSS V = {ring_level} + {ring_on * ring_i_swing / 4} * sin(2 * pi * ({ring_f0} * time + 0.5 * {ring_slope} * time * time))
Bin IN VSS V = {ring_level} - {ring_on * ring_i_swing / 4} * sin(2 * pi * ({ring_f0} * time + 0.5 * {ring_slope} * time * time))
Bqp QP VSS V = {ring_level} + {ring_on * ring_q_swing / 4} * sin(2 * pi * ({ring_f0} * time + 0.5 * {ring_slope} * time * time) - {ring_lag} * pi / 180)
Bqn QN VSS V = {ring_level} - {ring_on * ring_q_swing / 4} * sin(2 * pi * ({ring_f0} * time + 0.5 * {ring_slope} * time * time) - {ring_lag} * pi / 180)
.ends
