tune_search: stand-in that stops below 0.6 V, so the run at VREF = 0.55 V finds no edge and the search must fail
* expect failure
* expect absent vctrl_16m_v
* expect absent kvco_mhz_per_v
vdd    vdd   0 1.8
rload  vdd   0 18k
vset   vctrl 0 dc 0.85
vfloor vref  0 dc 0.55
bosc   osc   0 v = 0.9*(1 - cos(2*pi*max(0, 50e6*(v(vctrl) - 0.6))*time))
.save v(vdd) v(osc) v(vref) i(vdd)
.include ../../benches/tune_search.inc
.end
