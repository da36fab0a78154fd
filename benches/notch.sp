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

* Frame timing at 32 MHz. Capacitor k of the bank under test tracks in cycles 8k+1 to 8k+7 and
* opens on the edge at 250 ns * (k+1). The DAC reset opens at 1000 ns, the share switches close
* on the falling edge at 1015.6 ns, and the node is read at the end of cycle 1. The controls of
* the other bank stay low. The parameter bank_b moves the controls from bank A to bank B.
.param bank_b=0
.param on_a={vdd*(1 - bank_b)} on_b={vdd*bank_b}
vsample_a0 drive_a0 0 pwl(0 0 31.25n 0 32.25n {on_a} 250n {on_a} 251n 0)
vsample_a1 drive_a1 0 pwl(0 0 281.25n 0 282.25n {on_a} 500n {on_a} 501n 0)
vsample_a2 drive_a2 0 pwl(0 0 531.25n 0 532.25n {on_a} 750n {on_a} 751n 0)
vsample_a3 drive_a3 0 pwl(0 0 781.25n 0 782.25n {on_a} 1000n {on_a} 1001n 0)
vshare_a drive_share_a 0 pwl(0 0 1015.625n 0 1016.625n {on_a})
vsample_b0 drive_b0 0 pwl(0 0 31.25n 0 32.25n {on_b} 250n {on_b} 251n 0)
vsample_b1 drive_b1 0 pwl(0 0 281.25n 0 282.25n {on_b} 500n {on_b} 501n 0)
vsample_b2 drive_b2 0 pwl(0 0 531.25n 0 532.25n {on_b} 750n {on_b} 751n 0)
vsample_b3 drive_b3 0 pwl(0 0 781.25n 0 782.25n {on_b} 1000n {on_b} 1001n 0)
vshare_b drive_share_b 0 pwl(0 0 1015.625n 0 1016.625n {on_b})
vreset ctl_reset 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)
rsample_a0 drive_a0 sample_a0 100
rsample_a1 drive_a1 sample_a1 100
rsample_a2 drive_a2 sample_a2 100
rsample_a3 drive_a3 sample_a3 100
rshare_a drive_share_a share_a 100
rsample_b0 drive_b0 sample_b0 100
rsample_b1 drive_b1 sample_b1 100
rsample_b2 drive_b2 sample_b2 100
rsample_b3 drive_b3 sample_b3 100
rshare_b drive_share_b share_b 100
rreset ctl_reset rst 100

* idle controls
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

.option klu
.control
set num_threads=1
save dacp dacn

* Four runs a bank (0 is A, 1 is B): zero input, DC, and the tone at 0 and 90 degrees
foreach bank 0 1
  alterparam bank_b=$bank
  alterparam dc_level=0
  alterparam tone_level=0
  alterparam phase=0
  reset
  tran 0.1n 1062.5n 0 1n
  meas tran node_p find v(dacp) at=1062.5n > /dev/null
  meas tran node_n find v(dacn) at=1062.5n > /dev/null
  let node = node_p - node_n
  set node_zero = "$&node"
  destroy all

  alterparam dc_level=1
  reset
  tran 0.1n 1062.5n 0 1n
  meas tran node_p find v(dacp) at=1062.5n > /dev/null
  meas tran node_n find v(dacn) at=1062.5n > /dev/null
  let node = node_p - node_n
  set node_dc = "$&node"
  destroy all

  alterparam dc_level=0
  alterparam tone_level=1
  reset
  tran 0.1n 1062.5n 0 1n
  meas tran node_p find v(dacp) at=1062.5n > /dev/null
  meas tran node_n find v(dacn) at=1062.5n > /dev/null
  let node = node_p - node_n
  set node_tone0 = "$&node"
  destroy all

  alterparam phase=90
  reset
  tran 0.1n 1062.5n 0 1n
  meas tran node_p find v(dacp) at=1062.5n > /dev/null
  meas tran node_n find v(dacn) at=1062.5n > /dev/null
  let node = node_p - node_n
  set node_tone90 = "$&node"
  destroy all

  * The residue of a linear system is a cosine in the tone's phase, so the worst over phase is
  * the length of the 0 and 90 degree pair.
  let zero = $node_zero
  let dc_response = $node_dc - zero
  let tone_worst = sqrt(($node_tone0 - zero)^2 + ($node_tone90 - zero)^2)
  let rejection = 20*log10(abs(dc_response)/tone_worst)
  let zero_mv = 1000*zero
  let dc_mv = 1000*dc_response
  let tone_mv = 1000*tone_worst
  set zero_$bank = "$&zero_mv"
  set dc_$bank = "$&dc_mv"
  set tone_$bank = "$&tone_mv"
  set rejection_$bank = "$&rejection"
end

echo "zero_input_a_mv = $zero_0"
echo "dc_response_a_mv = $dc_0"
echo "tone_response_a_mv = $tone_0"
echo "rejection_a_db = $rejection_0"
echo "zero_input_b_mv = $zero_1"
echo "dc_response_b_mv = $dc_1"
echo "tone_response_b_mv = $tone_1"
echo "rejection_b_db = $rejection_1"

* the worse bank
let rejection_db = $rejection_0
if $rejection_1 < $rejection_0
  let rejection_db = $rejection_1
end
echo "rejection_db = $&rejection_db"
.endc
.end
