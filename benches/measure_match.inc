* ----------------------------------------------------------------------------
* measure_match.inc    pump match, reset pulse and lock-window margin
* ----------------------------------------------------------------------------
* Needs the vectors match_supply, match_current (into the held VCTRL, so
* positive while UP pumps), match_up, match_down, match_ref, match_fb, and
* match_ref_delayed and match_fb_delayed (the clocks of the window flops),
* and the times (s) match_up_from, match_up_to, match_down_from,
* match_down_to and match_edges_from, set by the deck. Each edge measured
* is the first after match_edges_from.

.control
let half = 0.5*mean(match_supply)

* A window past the end of the record averages a clipped or empty span with
* no error, so the run stops instead
let record_end = time[length(time) - 1]
if (match_up_to gt record_end) | (match_down_to gt record_end)
  echo "measure_match: a pump window ends after the record at $&record_end s"
  quit 1
end

* ---------------------------------------------------------------- pump currents
meas tran i_up   avg match_current from=$&match_up_from   to=$&match_up_to
meas tran i_down avg match_current from=$&match_down_from to=$&match_down_to
let icp_up_ua       = 1e6*i_up
let icp_down_ua     = -1e6*i_down
let cp_mismatch_pct = 200*abs(i_up + i_down)/(i_up - i_down)

* ---------------------------------------------------------------- reset pulse
* From the later rise of UP and DN to the earlier fall
meas tran up_on  when match_up=$&half   rise=1 td=$&match_edges_from
meas tran dn_on  when match_down=$&half rise=1 td=$&match_edges_from
meas tran up_off when match_up=$&half   fall=1 td=$&match_edges_from
meas tran dn_off when match_down=$&half fall=1 td=$&match_edges_from
let both_on  = up_on*(up_on ge dn_on) + dn_on*(dn_on gt up_on)
let both_off = up_off*(up_off le dn_off) + dn_off*(dn_off lt up_off)
let reset_ns = 1e9*(both_off - both_on)

* ---------------------------------------------------------------- window delay
* REFI and FB to the clocks of their window flops, the shorter one
meas tran w_ref trig match_ref val=$&half rise=1 td=$&match_edges_from targ match_ref_delayed val=$&half rise=1 td=$&match_edges_from
meas tran w_fb  trig match_fb  val=$&half rise=1 td=$&match_edges_from targ match_fb_delayed  val=$&half rise=1 td=$&match_edges_from
let window_ns        = 1e9*(w_ref*(w_ref le w_fb) + w_fb*(w_fb lt w_ref))
let window_margin_ns = window_ns - reset_ns

* ---------------------------------------------------------------- sample slack
* From the fall of UP and DN to the clocks that sample them, the shorter one
meas tran ref_sample when match_ref_delayed=$&half rise=1 td=$&match_edges_from
meas tran fb_sample  when match_fb_delayed=$&half  rise=1 td=$&match_edges_from
let up_slack        = ref_sample - up_off
let dn_slack        = fb_sample - dn_off
let sample_slack_ns = 1e9*(up_slack*(up_slack le dn_slack) + dn_slack*(dn_slack lt up_slack))

print icp_up_ua icp_down_ua cp_mismatch_pct reset_ns window_ns window_margin_ns sample_slack_ns
.endc
