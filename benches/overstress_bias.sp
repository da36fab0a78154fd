* overstress: bias and common-mode divider, supplies rising from zero

.param ramp=1n

* supplies
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VREF vref_source 0 pwl(0 0 {ramp} {vref})
Rvref vref_source vref 50
Xbias vref vbn vcm vdd 0 bias

* comparator idle as the load
Vinp inp 0 {0.875*vref}
Vinn inn 0 {0.875*vref}
Vstrobe strobe 0 0
Xcomparator inp inn strobe outp outn dec vbn vdd 0 comparator
Xtrim outp outn t5 0 0 0 0 0 0 vdd 0 trim_bank
Vt5 t5 0 pwl(0 0 {ramp} {vdd})
Cvcm vcm 0 1p
