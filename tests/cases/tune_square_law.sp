tune_search: stand-in of 40 MHz/V^2 times VCTRL squared, so 16 MHz at 0.632456 V and 51.8 MHz/V over the 30 mV chord above it
* expect vctrl_16m_v    0.632456  0.0001
* expect kvco_mhz_per_v 51.80     0.05
* expect f_vref_mhz     19.6      0.0001
* expect vref_v         0.7       0.00001
vdd    vdd   0 1.8
rload  vdd   0 18k
vset   vctrl 0 dc 0.85
vfloor vref  0 dc 0.7
bosc   osc   0 v = 0.9*(1 - cos(2*pi*40e6*v(vctrl)*v(vctrl)*time))
.save v(vdd) v(osc) v(vref) i(vdd)
.include ../../benches/tune_search.inc
.end
