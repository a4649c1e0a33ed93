*ng_script
* The title above makes ngspice run this file as commands in the current
* circuit. Any other title would load it as a new, empty circuit.

* INPUTS
* A missing or unreadable input ends the run with exit status 1. Left to
* run on, it would read as a dead ring.
if $?quadrature_start eq 0
  echo "error: quadrature_start is not set"
  quit 1
end
if $?quadrature_stop eq 0
  echo "error: quadrature_stop is not set"
  quit 1
end
let quadrature_t0 = -1
let quadrature_t0 = $quadrature_start
if quadrature_t0 lt 0
  echo "error: quadrature_start is not a time: $quadrature_start"
  quit 1
end
let quadrature_t1 = -1
let quadrature_t1 = $quadrature_stop
if quadrature_t1 le quadrature_t0
  echo "error: quadrature_stop is not a time after quadrature_start: $quadrature_stop"
  quit 1
end

let quadrature_i = 0
let quadrature_q = 0
if $?quadrature_i_plus
  let quadrature_i = $quadrature_i_plus - $quadrature_i_minus
else
  let quadrature_i = v(ip) - v(in)
end
if $?quadrature_q_plus
  let quadrature_q = $quadrature_q_plus - $quadrature_q_minus
else
  let quadrature_q = v(qp) - v(qn)
end
if (length(quadrature_i) ne length(time)) or (length(quadrature_q) ne length(time))
  echo "error: quadrature cannot read the I and Q differences"
  quit 1
end

* SAMPLE PAIRS
let quadrature_n = length(time) - 1
let quadrature_index = vector(quadrature_n)
let quadrature_ta = time[0, quadrature_n - 1]
let quadrature_tb = time[1, quadrature_n]
let quadrature_inside = (quadrature_ta ge quadrature_t0) and (quadrature_tb le quadrature_t1)

* SWINGS OVER THE WINDOW
let quadrature_mask = (time ge quadrature_t0) and (time le quadrature_t1)
let quadrature_i_vpp = vecmax(quadrature_i * quadrature_mask - 10 * (1 - quadrature_mask)) - vecmin(quadrature_i * quadrature_mask + 10 * (1 - quadrature_mask))
let quadrature_q_vpp = vecmax(quadrature_q * quadrature_mask - 10 * (1 - quadrature_mask)) - vecmin(quadrature_q * quadrature_mask + 10 * (1 - quadrature_mask))
let quadrature_i_offset = 0
let quadrature_q_offset = 0

* DELAY FROM I TO Q, RISING EDGES AND THEN FALLING EDGES
* The falling edges are the rising edges of the negated differences. A
* crossing lies between samples i and i+1, as in the settled windows, and
* away from a crossing the divisor is offset by one so that it is never
* zero. Counts are running sums taken from the running mean.
*
* The k-th I crossing of the window pairs with the k-th Q crossing at or
* after the first I crossing, so the mean delay is the difference of the
* two sums. Pairing by count rather than by the next crossing keeps a
* delay near 0 or 360 degrees on one side for the whole window. The Q
* crossings between the first and the last I crossing must number exactly
* the I periods, or the ring is not one ring and the edge is undecided.
* Fewer than two periods in the window, or a gap of more than one period
* between an end of the window and the nearest I crossing, as in a ring
* that stops, are undecided too.
let quadrature_rise_ok = 0
let quadrature_fall_ok = 0
let quadrature_rise_deg = 0
let quadrature_fall_deg = 0
let quadrature_hz = 0
let quadrature_periods = 0
let quadrature_sign = 1
while quadrature_sign ge -1
  let quadrature_a = quadrature_sign * quadrature_i[0, quadrature_n - 1]
  let quadrature_b = quadrature_sign * quadrature_i[1, quadrature_n]
  let quadrature_i_rise = (quadrature_a lt 0) and (quadrature_b ge 0) and quadrature_inside
  let quadrature_i_tc = quadrature_ta - (quadrature_tb - quadrature_ta) * quadrature_a / ((1 - quadrature_i_rise) + quadrature_i_rise * abs(quadrature_b - quadrature_a))
  let quadrature_i_count = floor(avg(quadrature_i_rise) * (quadrature_index + 1) + 0.5)
  let quadrature_i_total = quadrature_i_count[quadrature_n - 1]

  let quadrature_a = quadrature_sign * quadrature_q[0, quadrature_n - 1]
  let quadrature_b = quadrature_sign * quadrature_q[1, quadrature_n]
  let quadrature_q_cross = (quadrature_a lt 0) and (quadrature_b ge 0)
  let quadrature_q_tc = quadrature_ta - (quadrature_tb - quadrature_ta) * quadrature_a / ((1 - quadrature_q_cross) + quadrature_q_cross * abs(quadrature_b - quadrature_a))

  let quadrature_edge_ok = 0
  let quadrature_edge_deg = 0
  let quadrature_edge_hz = 0
  let quadrature_edge_periods = quadrature_i_total - 1
  if quadrature_edge_periods ge 2
    let quadrature_i_first = mean(quadrature_i_rise * (quadrature_i_count eq 1) * quadrature_i_tc) * quadrature_n
    let quadrature_i_last = mean(quadrature_i_rise * (quadrature_i_count eq quadrature_i_total) * quadrature_i_tc) * quadrature_n
    let quadrature_i_sum = mean(quadrature_i_rise * (quadrature_i_count lt quadrature_i_total) * quadrature_i_tc) * quadrature_n
    let quadrature_q_rise = quadrature_q_cross and (quadrature_q_tc ge quadrature_i_first) and (quadrature_q_tc lt quadrature_i_last)
    let quadrature_q_total = mean(quadrature_q_rise) * quadrature_n
    let quadrature_rate = quadrature_edge_periods / (quadrature_i_last - quadrature_i_first)
    let quadrature_covered = ((quadrature_i_first - quadrature_t0) * quadrature_rate le 1) and ((quadrature_t1 - quadrature_i_last) * quadrature_rate le 1)
    if (abs(quadrature_q_total - quadrature_edge_periods) lt 0.5) and quadrature_covered
      let quadrature_q_sum = mean(quadrature_q_rise * quadrature_q_tc) * quadrature_n
      let quadrature_edge_ok = 1
      let quadrature_edge_hz = quadrature_rate
      let quadrature_edge_deg = 360 * quadrature_rate * (quadrature_q_sum - quadrature_i_sum) / quadrature_edge_periods
      unlet quadrature_q_sum

      * offsets as trapezoidal means over the samples between the first
      * and the last rising I crossing
      if quadrature_sign eq 1
        let quadrature_span = (quadrature_tb - quadrature_ta) * (quadrature_ta ge quadrature_i_first) * (quadrature_tb le quadrature_i_last)
        let quadrature_i_offset = mean((quadrature_i[0, quadrature_n - 1] + quadrature_i[1, quadrature_n]) / 2 * quadrature_span) / mean(quadrature_span)
        let quadrature_q_offset = mean((quadrature_q[0, quadrature_n - 1] + quadrature_q[1, quadrature_n]) / 2 * quadrature_span) / mean(quadrature_span)
        unlet quadrature_span
      end
    end
    unlet quadrature_i_first quadrature_i_last quadrature_i_sum quadrature_q_rise quadrature_q_total
    unlet quadrature_rate quadrature_covered
  end

  if quadrature_sign eq 1
    let quadrature_rise_ok = quadrature_edge_ok
    let quadrature_rise_deg = quadrature_edge_deg
    let quadrature_hz = quadrature_edge_hz
    if quadrature_edge_periods gt 0
      let quadrature_periods = quadrature_edge_periods
    end
  else
    let quadrature_fall_ok = quadrature_edge_ok
    let quadrature_fall_deg = quadrature_edge_deg
  end
  let quadrature_sign = quadrature_sign - 2
end

* FIGURES
* The error is brought into -180 up to but not including 180 degrees, so
* Q leading I by 90 degrees reads -180 and only an undecided window reads
* 180. An offset on either difference moves its rising and falling
* crossings in opposite directions, so the rising-edge error holds the
* offsets, and the mean of the two edges, taken across the wrap, holds the
* phase of a sine alone.
let quadrature_ok = quadrature_rise_ok
let quadrature_delay_deg = quadrature_rise_deg
let quadrature_err_deg = 180
if quadrature_rise_ok eq 1
  let quadrature_err_deg = quadrature_rise_deg - 90
  let quadrature_err_deg = quadrature_err_deg - 360 * floor((quadrature_err_deg + 180) / 360)
else
  let quadrature_hz = 0
end
let quadrature_edges_err_deg = 180
if (quadrature_rise_ok eq 1) and (quadrature_fall_ok eq 1)
  let quadrature_edges_err_deg = quadrature_fall_deg - quadrature_rise_deg
  let quadrature_edges_err_deg = quadrature_edges_err_deg - 360 * floor((quadrature_edges_err_deg + 180) / 360)
  let quadrature_edges_err_deg = quadrature_rise_deg + quadrature_edges_err_deg / 2 - 90
  let quadrature_edges_err_deg = quadrature_edges_err_deg - 360 * floor((quadrature_edges_err_deg + 180) / 360)
end

* CLEAN UP
unlet quadrature_i quadrature_q quadrature_n quadrature_index quadrature_ta quadrature_tb quadrature_inside
unlet quadrature_mask quadrature_t0 quadrature_t1 quadrature_sign
unlet quadrature_a quadrature_b quadrature_i_rise quadrature_i_tc quadrature_i_count quadrature_i_total
unlet quadrature_q_cross quadrature_q_tc quadrature_edge_ok quadrature_edge_deg quadrature_edge_hz quadrature_edge_periods
unlet quadrature_rise_ok quadrature_fall_ok quadrature_rise_deg quadrature_fall_deg
