* settling: MSB step on the DAC with the sampled bank behind its share switches

.include $ROOT/netlist/sample_bank.spice
.include $ROOT/netlist/front_end.spice

* The P side takes the MSB step only when it is the higher side, so its node falls from 1.05 to
* 1.35 V down to 0.75 to 1.05 V. Three inputs cover that range, the middle one ending near 0.9 V,
* where the share switches have the least overdrive.
.param input_p=1.2

* supplies and references
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 50
vcommon common 0 {vicm}
rcommon common vcm 10k

* input, 200 ohm a side
vinp sourcep 0 {input_p}
vinn sourcen 0 {2*vicm - input_p}
rinp sourcep inp 200
rinn sourcen inn 200

* A short frame. All four capacitors track together, the bank is shared onto the reset DAC,
* and the MSB bottom plate of the P side falls to vss at 200 ns. The strobe is one cycle later.
vsample ctl_sample 0 pwl(0 0 10n 0 11n {vdd} 110n {vdd} 111n 0)
vreset ctl_reset 0 pwl(0 {vdd} 120n {vdd} 121n 0)
vshare ctl_share 0 pwl(0 0 130n 0 131n {vdd})
vmsb ctl_msb 0 pwl(0 0 200n 0 201n {vdd})
rsample0 ctl_sample sample_a0 100
rsample1 ctl_sample sample_a1 100
rsample2 ctl_sample sample_a2 100
rsample3 ctl_sample sample_a3 100
rreset ctl_reset rst 100
rshare ctl_share share_a 100
rmsb ctl_msb dp8 100

* idle controls
vlow low_source 0 0
rlow low_source low 100

Xfront inp inn vref vcm sample_a0 sample_a1 sample_a2 sample_a3
+ low low low low share_a low low low rst
+ dp8 low low low low low low low low low low low low low low low low low
+ dacp dacn vdd 0 front_end

* comparator input pair, as a load
Cload_p dacp 0 20f
Cload_n dacn 0 20f

* one MIM unit, for the capacitances of the charge balance
vunit unit_drive 0 dc 0 ac 1
Xunit unit_drive 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save dacp vref xfront.bp8 xfront.tap0 xfront.tap1 xfront.tap2 xfront.tap3 i(vunit)

* capacitances in fF
* A plate carries 120 units, 73 fF of strap and 5 fF of switches, and the node adds 80 fF of
* strap, 20 fF of comparator and 15 fF of switches. The prediction only scales what is still
* moving at the strobe by these weights, so a few percent of error in them does not matter.
ac lin 1 1meg 1meg
let unit = abs(imag(i(vunit))) / (2 * pi * 1e6) * 1e15
let msb_ff = 256 * unit
let rest_ff = 256 * unit
let plate_ff = 120 * unit + 73 + 5
let total_ff = 512 * unit + 100 + 15 + 4 * plate_ff
set msb = "$&msb_ff"
set rest = "$&rest_ff"
set plate = "$&plate_ff"
set total = "$&total_ff"

set worst = 0
set least_step = 1000
foreach level 0.9 1.2 1.5
  alterparam input_p=$level
  reset
  tran 0.1n 320n 0 0.5n
  meas tran before find v(dacp) at=199n > /dev/null
  meas tran reference find v(vref) at=199n > /dev/null
  meas tran node find v(dacp) at=231.25n > /dev/null
  meas tran bottom find v(xfront.bp8) at=231.25n > /dev/null
  meas tran supply find v(vref) at=231.25n > /dev/null
  meas tran plate0 find v(xfront.tap0) at=231.25n > /dev/null
  meas tran plate1 find v(xfront.tap1) at=231.25n > /dev/null
  meas tran plate2 find v(xfront.tap2) at=231.25n > /dev/null
  meas tran plate3 find v(xfront.tap3) at=231.25n > /dev/null

  * Final value from the charge balance at the strobe. The charge on the node and its plates is
  * conserved, so only what the MSB bottom plate, vref and the plates still owe the node moves it.
  let owed = $msb * (0 - bottom) + $rest * (reference - supply)
  let owed = owed + $plate * (plate0 + plate1 + plate2 + plate3 - 4 * node)
  let final = node + owed / $total
  let error = abs(node - final) / (1.2 / 1024)
  let step = 1000 * (before - final)
  if error > $worst
    set worst = "$&error"
  end
  if step < $least_step
    set least_step = "$&step"
  end
end

* the smallest node step, to show that the MSB switched in every run
echo "least_step_mv = $least_step"
echo "error_lsb = $worst"
.endc
.end
