* notch: four-sample boxcar of one bank shared onto a reset DAC, DC against a 1 MHz tone

.include $ROOT/netlist/sample_bank.spice
.include $ROOT/netlist/front_end.spice

.param amplitude=1.0
.param dc_level=0 tone_level=0 phase=0

* supplies and references
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 50
vcommon common 0 {vicm}
rcommon common vcm 10k

* input, 200 ohm a side
vinp sourcep 0 sin({vicm + dc_level*amplitude/2} {tone_level*amplitude/2} 1meg 0 0 {phase})
vinn sourcen 0 sin({vicm - dc_level*amplitude/2} {tone_level*amplitude/2} 1meg 0 0 {phase + 180})
rinp sourcep inp 200
rinn sourcen inn 200

* Frame timing at 32 MHz. Capacitor k of bank A tracks in cycles 8k+1 to 8k+7 and opens on
* the edge at 250 ns * (k+1). The DAC reset opens at 1000 ns, the share switches close on the
* falling edge at 1015.6 ns, and the node is read at the end of cycle 1.
vsample0 ctl_sample0 0 pwl(0 0 31.25n 0 32.25n {vdd} 250n {vdd} 251n 0)
vsample1 ctl_sample1 0 pwl(0 0 281.25n 0 282.25n {vdd} 500n {vdd} 501n 0)
vsample2 ctl_sample2 0 pwl(0 0 531.25n 0 532.25n {vdd} 750n {vdd} 751n 0)
vsample3 ctl_sample3 0 pwl(0 0 781.25n 0 782.25n {vdd} 1000n {vdd} 1001n 0)
vshare ctl_share 0 pwl(0 0 1015.625n 0 1016.625n {vdd})
vreset ctl_reset 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)
rsample0 ctl_sample0 sample_a0 100
rsample1 ctl_sample1 sample_a1 100
rsample2 ctl_sample2 sample_a2 100
rsample3 ctl_sample3 sample_a3 100
rshare ctl_share share_a 100
rreset ctl_reset rst 100

* idle controls
rlow0 sample_b0 0 100
rlow1 sample_b1 0 100
rlow2 sample_b2 0 100
rlow3 sample_b3 0 100
rlow4 share_b 0 100
rlow5 cal_a 0 100
rlow6 cal_b 0 100
vbits bits_source 0 0
rbits bits_source bits 100

Xfront inp inn vref vcm sample_a0 sample_a1 sample_a2 sample_a3
+ sample_b0 sample_b1 sample_b2 sample_b3 share_a share_b cal_a cal_b rst
+ bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits
+ dacp dacn vdd 0 front_end

* comparator input pair, as a load
Cload_p dacp 0 20f
Cload_n dacn 0 20f

.control
set num_threads=1
save dacp dacn

* zero input
reset
tran 0.1n 1062.5n 0 1n
meas tran node_p find v(dacp) at=1062.5n > /dev/null
meas tran node_n find v(dacn) at=1062.5n > /dev/null
let node = node_p - node_n
set node_zero = "$&node"

* DC input
alterparam dc_level=1
reset
tran 0.1n 1062.5n 0 1n
meas tran node_p find v(dacp) at=1062.5n > /dev/null
meas tran node_n find v(dacn) at=1062.5n > /dev/null
let node = node_p - node_n
set node_dc = "$&node"

* tone at 0 degrees
alterparam dc_level=0
alterparam tone_level=1
reset
tran 0.1n 1062.5n 0 1n
meas tran node_p find v(dacp) at=1062.5n > /dev/null
meas tran node_n find v(dacn) at=1062.5n > /dev/null
let node = node_p - node_n
set node_tone0 = "$&node"

* tone at 90 degrees
alterparam phase=90
reset
tran 0.1n 1062.5n 0 1n
meas tran node_p find v(dacp) at=1062.5n > /dev/null
meas tran node_n find v(dacn) at=1062.5n > /dev/null
let node = node_p - node_n
set node_tone90 = "$&node"

* responses against the zero-input run
let zero = $node_zero
let dc_response = $node_dc - zero
let tone0_response = $node_tone0 - zero
let tone90_response = $node_tone90 - zero

* The residue of a linear system is a cosine in the tone's phase, so the worst over phase is the
* length of the 0 and 90 degree pair.
let tone_worst = sqrt(tone0_response^2 + tone90_response^2)
let rejection = 20*log10(abs(dc_response)/tone_worst)
let zero_mv = 1000*zero
let dc_mv = 1000*dc_response
let tone0_mv = 1000*tone0_response
let tone90_mv = 1000*tone90_response
echo "zero_input_mv = $&zero_mv"
echo "dc_response_mv = $&dc_mv"
echo "tone0_response_mv = $&tone0_mv"
echo "tone90_response_mv = $&tone90_mv"
echo "rejection_db = $&rejection"
.endc
.end
