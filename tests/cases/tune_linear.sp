tune_search: stand-in of 4 MHz + 14 MHz/V, so 16 MHz at 6/7 V, with VREF at 0.7 V and 100 uA of supply
* expect vctrl_16m_v    0.857143  0.00001
* expect kvco_mhz_per_v 14        0.0001
* expect f_vref_mhz     13.8      0.0001
* expect vref_v         0.7       0.00001
* expect reset_ns       31.25     0.001
* expect idd_ua         100       0.001
vdd    vdd   0 1.8
rload  vdd   0 18k
vset   vctrl 0 dc 0.85
vfloor vref  0 dc 0.7
bosc   osc   0 v = 0.9*(1 - cos(2*pi*(4e6 + 14e6*v(vctrl))*time))
.save v(vdd) v(osc) v(vref) i(vdd)
.include ../../benches/tune_search.inc
.end
