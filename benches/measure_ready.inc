* ----------------------------------------------------------------------------
* measure_ready.inc    reference cycles from EN to CLK_READY
* ----------------------------------------------------------------------------
* Needs the vectors v(en), v(clk_ready) and v(vdd), and t_from (s) set by
* the deck. EN's first rise after t_from starts the count, and CLK_READY's
* first rise after that ends it, both at half the supply.

.control
let half = 0.5*mean(v(vdd))

* A deck may measure twice in one plot, and a failed measure would keep the
* earlier value, so the names are cleared first
unlet en_rise ready_rise t_ready ready_cycles
meas tran en_rise    when v(en)=$&half        rise=1 td=$&t_from
meas tran ready_rise when v(clk_ready)=$&half rise=1 td=$&en_rise

let t_ready      = ready_rise
let ready_cycles = (ready_rise - en_rise)/250e-9
print ready_cycles t_ready
.endc
