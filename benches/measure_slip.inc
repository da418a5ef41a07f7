* ----------------------------------------------------------------------------
* measure_slip.inc    CLK and CLK_READY across one reference disturbance
* ----------------------------------------------------------------------------
* Needs the vectors v(clk), v(clk_ready) and v(vdd), the vectors slip_vctrl,
* slip_run and slip_gate (VCTRL, RUN and CLK_ON), and set by the deck:
* slip_edge, the disturbing edge; slip_back, the first reference edge that
* the re-release counts from; slip_end, the end of the case; mean_period,
* the locked mean CLK period (all in s). A period is judged when its later
* CLK edge comes after slip_edge and no later than slip_end, and the gate
* stayed open between its two edges, since a closed gate delivers no clock.

.control
let half = 0.5*mean(v(vdd))
unlet slip_fall slip_rise slip_run_back slip_v_before slip_v_back

* ---------------------------------------------------------------- CLK_READY falls and returns
meas tran slip_fall when v(clk_ready)=$&half fall=1 td=$&slip_edge
meas tran slip_rise when v(clk_ready)=$&half rise=1 td=$&slip_fall
let slip_fall_ns      = 1e9*(slip_fall - slip_edge)
let slip_ready_cycles = (slip_rise - slip_back)/250e-9

* ---------------------------------------------------------------- VCTRL held
let slip_t_before = slip_edge - 5e-9
meas tran slip_v_before find slip_vctrl at=$&slip_t_before
meas tran slip_run_back when slip_run=$&half rise=1 td=$&slip_fall
meas tran slip_v_back   find slip_vctrl at=$&slip_run_back
let slip_step_mv = 1000*(slip_v_back - slip_v_before)

* ---------------------------------------------------------------- delivered periods
let slip_from   = slip_edge - 1.5*mean_period
let slip_inside = (time gt slip_from)*(time le slip_end)
let slip_high   = (v(clk) gt half)*slip_inside
let slip_count  = length(slip_high)
let slip_rising = slip_high[1,slip_count-1]*(1 - slip_high[0,slip_count-2])
let slip_edges  = floor(mean(slip_rising)*(slip_count - 1) + 0.5)

let slip_period_pct = 0
let slip_periods    = 0
let k = 1
meas tran slip_last when v(clk)=$&half rise=1 td=$&slip_from
while k < slip_edges
  let j = k + 1
  meas tran slip_next when v(clk)=$&half rise=$&j td=$&slip_from
  if slip_next gt slip_edge
    meas tran slip_gate_min min slip_gate from=$&slip_last to=$&slip_next
    if slip_gate_min gt half
      let slip_error = 100*abs(slip_next - slip_last - mean_period)/mean_period
      if slip_error gt slip_period_pct
        let slip_period_pct = slip_error
      end
      let slip_periods    = slip_periods + 1
    end
  end
  let slip_last = slip_next
  let k = k + 1
end

print slip_fall_ns slip_ready_cycles slip_step_mv slip_period_pct slip_periods
.endc
