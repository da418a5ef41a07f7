* ----------------------------------------------------------------------------
* measure_period.inc    locked frequency and cycle-to-cycle spread of CLK
* ----------------------------------------------------------------------------
* Needs the vectors v(clk) and v(vdd), and window_start (s) set by the deck.
* Takes the 80 CLK periods (20 reference cycles) after window_start.

.control
let half  = 0.5*mean(v(vdd))
let edges = vector(81)
let n = 0
while n < 81
  let k = n + 1
  meas tran t_edge when v(clk)=$&half rise=$&k td=$&window_start
  let edges[n] = t_edge
  let n = n + 1
end

let periods           = edges[1,80] - edges[0,79]
let mean_period       = mean(periods)
let freq_mhz          = 80/(edges[80] - edges[0])/1e6
let freq_error_pct    = 100*abs(freq_mhz - 16)/16
let period_spread_pct = 100*vecmax(abs(periods[1,79] - periods[0,78]))/mean_period
print freq_mhz freq_error_pct period_spread_pct
.endc
