tune_search: stand-in that saturates at 12 MHz, so 16 MHz is out of reach and the search must fail
* expect failure
* expect absent vctrl_16m_v
* expect absent kvco_mhz_per_v
vdd    vdd   0 1.8
rload  vdd   0 18k
vset   vctrl 0 dc 0.85
vfloor vref  0 dc 0.7
bosc   osc   0 v = 0.9*(1 - cos(2*pi*12e6*tanh(2*v(vctrl))*time))
.save v(vdd) v(osc) v(vref) i(vdd)
.include ../../benches/tune_search.inc
.end
