* hold_droop: a shared bank held on the DAC while the other bank's plates sit at 0.2 and 1.6 V

.include $ROOT/netlist/sample_bank.spice
.include $ROOT/netlist/front_end.spice

* Bank A samples full scale, so the P node holds about 1.34 V and the N node 0.75 V. Bank B then
* tracks 0.2 V on one side and 1.6 V on the other, and the two runs swap the sides.
.param level_a=1.5 level_b=0.2

* supplies and references
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 50
vcommon common 0 {vicm}
rcommon common vcm 10k

* input, 200 ohm a side, from the bank A level to the bank B level at 260 ns
vinp sourcep 0 pwl(0 {level_a} 260n {level_a} 261n {level_b})
vinn sourcen 0 pwl(0 {2*vicm - level_a} 260n {2*vicm - level_a} 261n {2*vicm - level_b})
rinp sourcep inp 200
rinn sourcen inn 200

* Bank A tracks until 250 ns and bank B from 270 ns to the end. The DAC reset opens at 300 ns
* and bank A is shared half a cycle later, as in a frame. The node is read at the end of cycle 1
* and again 22 cycles later, with no DAC step between.
vsample_a ctl_sample_a 0 pwl(0 0 10n 0 11n {vdd} 250n {vdd} 251n 0)
vsample_b ctl_sample_b 0 pwl(0 0 270n 0 271n {vdd})
vreset ctl_reset 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vshare ctl_share 0 pwl(0 0 315.625n 0 316.625n {vdd})
rsample_a0 ctl_sample_a sample_a0 100
rsample_a1 ctl_sample_a sample_a1 100
rsample_a2 ctl_sample_a sample_a2 100
rsample_a3 ctl_sample_a sample_a3 100
rsample_b0 ctl_sample_b sample_b0 100
rsample_b1 ctl_sample_b sample_b1 100
rsample_b2 ctl_sample_b sample_b2 100
rsample_b3 ctl_sample_b sample_b3 100
rreset ctl_reset rst 100
rshare ctl_share share_a 100

* idle controls
vlow low_source 0 0
rlow low_source low 100

Xfront inp inn vref vcm sample_a0 sample_a1 sample_a2 sample_a3
+ sample_b0 sample_b1 sample_b2 sample_b3 share_a low low low rst
+ low low low low low low low low low low low low low low low low low low
+ dacp dacn vdd 0 front_end

* comparator input pair, as a load
Cload_p dacp 0 20f
Cload_n dacn 0 20f

* The droop is some tens of uV. With the default tolerance the integration error alone reaches
* 0.03 LSB, so this deck runs ten times tighter.
.options reltol=1e-4

.control
set num_threads=1
save dacp dacn xfront.tbp0 xfront.tbn0
set worst = -1
set least_plate = 10
set most_plate = -10

foreach level 0.2 1.6
  alterparam level_b=$level
  reset
  tran 0.1n 1060n 0 1n
  meas tran start_p find v(dacp) at=362.5n > /dev/null
  meas tran start_n find v(dacn) at=362.5n > /dev/null
  meas tran end_p find v(dacp) at=1050n > /dev/null
  meas tran end_n find v(dacn) at=1050n > /dev/null
  meas tran plate_p find v(xfront.tbp0) at=1050n > /dev/null
  meas tran plate_n find v(xfront.tbn0) at=1050n > /dev/null
  let droop_p = abs(end_p - start_p) / (1.2 / 1024)
  let droop_n = abs(end_n - start_n) / (1.2 / 1024)
  let droop = max(droop_p, droop_n)
  let low_plate = min(plate_p, plate_n)
  let high_plate = max(plate_p, plate_n)
  echo "bank B at $level: P node $&start_p V, droop $&droop_p LSB; N node $&start_n V, droop $&droop_n LSB"
  if droop > $worst
    set worst = "$&droop"
  end
  if low_plate < $least_plate
    set least_plate = "$&low_plate"
  end
  if high_plate > $most_plate
    set most_plate = "$&high_plate"
  end
end

* the other bank's plate levels, to show that they reached both ends
echo "lowest_plate_v = $least_plate"
echo "highest_plate_v = $most_plate"
echo "droop_lsb = $worst"
.endc
.end
