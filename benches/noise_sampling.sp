* noise_sampling: kT/C-type noise of the banks, the DAC reset and the share path

* ngspice has no periodic noise analysis, so this is an estimate from .noise of each on-state
* network in turn: a bank capacitor pair tracking the input, the DAC top plates under reset, and
* the DAC nodes with the bank shared onto them. Each total is integrated to 1 THz, where it has
* reached its kT/C-type value whatever the switch resistance. Every reading is taken between
* the two sides, so the reference's own noise cancels as it does in the converter.
*
* Only wire and bottom-plate parasitics tie a DAC top plate to ground, so above a few hundred MHz
* it follows the bottom-plate drivers' noise. That part dominates the DAC readings. It is not
* frozen by the reset, and the comparator's bandwidth removes some of it, so the estimate errs
* high.

.include $ROOT/netlist/sample_bank.spice
.include $ROOT/netlist/front_end.spice

.param track=0 reset=0 share=0

* supplies and references
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 50
vcommon common 0 {vicm}
rcommon common vcm 10k

* The source resistors are noiseless because their noise belongs to the signal source.
* The boost capacitor holds no charge at DC, so in the operating point the sampling switch gate
* sits a threshold below vdd, not at vin + vdd. The input is therefore at 0.3 V, where that gate
* still turns the switch on at every corner. The kT/C total depends on neither the level nor the
* switch resistance.
vinp sourcep 0 dc 0.3 ac 1
vinn sourcen 0 dc 0.3
rinp sourcep inp 200 noisy=0
rinn sourcen inn 200 noisy=0

* controls
vtrack ctl_track 0 {track*vdd}
vreset ctl_reset 0 {reset*vdd}
vshare ctl_share 0 {share*vdd}
rtrack ctl_track sample_a0 100
rreset ctl_reset rst 100
rshare ctl_share share_a 100
vlow low_source 0 0
rlow low_source low 100

Xfront inp inn vref vcm sample_a0 low low low
+ low low low low share_a low low low rst
+ low low low low low low low low low low low low low low low low low low
+ dacp dacn vdd 0 front_end

* comparator input pair, as a load
Cload_p dacp 0 20f
Cload_n dacn 0 20f

* The shared node is held by charge that a DC operating point does not keep, so a noiseless
* 1 Gohm resistor sets its level. In the operating point the share booster holds no charge and
* the share gate sits at vdd, not above the node, so the level is 0.3 V, where that gate still
* turns the share devices on at every corner. Like the input, the level does not enter the kT/C
* totals.
vnode node_level 0 0.3
rnode_p node_level dacp 1g noisy=0
rnode_n node_level dacn 1g noisy=0

.control
set num_threads=1

* bank capacitor tracking
alterparam track=1
reset
noise v(xfront.tap0,xfront.tan0) vinp dec 20 1k 1000g
let total = onoise_total
set bank_unit = "$&total"

* DAC top plate under reset
alterparam track=0
alterparam reset=1
reset
noise v(dacp,dacn) vinp dec 20 1k 1000g
let total = onoise_total
set dac_reset = "$&total"

* bank shared onto the DAC
alterparam reset=0
alterparam share=1
reset
noise v(dacp,dacn) vinp dec 20 1k 1000g
let total = onoise_total
set share_path = "$&total"

* Sharing halves the sampled noise of the bank and of the reset, as the bank equals the DAC,
* and the four bank capacitors average their own. The share path noise adds at the node, and
* the node carries half the input.
let bank = $bank_unit/2
let node_sq = (bank^2 + $dac_reset^2)/4 + $share_path^2
let input_mv = 1000*2*sqrt(node_sq)
let bank_uv = 1e6*bank
let reset_uv = 1e6*$dac_reset
let share_uv = 1e6*$share_path
echo "bank_uv = $&bank_uv"
echo "reset_uv = $&reset_uv"
echo "share_uv = $&share_uv"
echo "sampling_input_mv = $&input_mv"
.endc
.end
