* waksar bias start-up from zero, with the comparator as its load

* supplies rise together from 0 V
VDD vdd 0 pwl(0 0 1n {vdd})
VREF vref_source 0 pwl(0 0 1n {vref})
Rvref vref_source vref 50
Xbias vref vbn vcm vdd 0 bias

* comparator idle, strobe low
Vinp inp 0 {0.875*vref}
Vinn inn 0 {0.875*vref}
Vstrobe strobe 0 0
Xcomparator inp inn strobe outp outn dec vbn vdd 0 comparator
Xtrim outp outn t5 0 0 0 0 0 0 vdd 0 trim_bank
Vt5 t5 0 pwl(0 0 1n {vdd})

* the front end takes no DC current from vcm
.control
set num_threads=1
tran 0.1n 1u uic
let last = length(time) - 1
let vbn_final = v(vbn)[last]
let vcm_final = v(vcm)[last]
let late_vbn = time * (abs(v(vbn) - vbn_final) gt 0.01*vbn_final)
let late_vcm = time * (abs(v(vcm) - vcm_final) gt 0.01*vcm_final)
let settle_ns = 1e9*vecmax(late_vbn)
if vecmax(late_vcm) > vecmax(late_vbn)
  let settle_ns = 1e9*vecmax(late_vcm)
end
let reference_ua = -1e6*i(VREF)[last]
let preamp_ua = -1e6*i(VDD)[last]
let vcm_ratio = vcm_final/v(vref)[last]
echo "bias_settle_ns = $&settle_ns"
echo "vbn_v = $&vbn_final"
echo "vcm_v = $&vcm_final"
echo "vcm_ratio = $&vcm_ratio"
echo "reference_ua = $&reference_ua"
echo "preamp_ua = $&preamp_ua"
.endc
.end
