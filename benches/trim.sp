* waksar trim range: comparator with trim bank and bias at the MSB decision
.include $ROOT/netlist/comparator_trimmed.spice
.param vdiff=0 tcode=31 halfon=0

* supplies and bias
VDD vdd 0 {vdd}
VREF vref_source 0 {vref}
Rvref vref_source vref 50
Xbias vref vbn vcm vdd 0 bias

* DAC nodes after sharing, at (vcm + vref)/2
Vinp source_p 0 {0.875*vref + vdiff/2}
Vinn source_n 0 {0.875*vref - vdiff/2}
Rsharep source_p inp 1k
Rsharen source_n inn 1k
Cdacp inp 0 9.5p
Cdacn inn 0 9.5p

* strobe as in conversion
Vstrobe strobe 0 pulse(0 {vdd} 2n 100p 100p 15n 31.25n)

Xtrimmed inp inn strobe t5 t4 t3 t2 t1 t0 half dec vbn vdd 0 comparator_trimmed

* trim code
Vt5 t5 0 {vdd*floor(tcode/32)}
Vt4 t4 0 {vdd*(floor(tcode/16) - 2*floor(tcode/32))}
Vt3 t3 0 {vdd*(floor(tcode/8) - 2*floor(tcode/16))}
Vt2 t2 0 {vdd*(floor(tcode/4) - 2*floor(tcode/8))}
Vt1 t1 0 {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
Vt0 t0 0 {vdd*(tcode - 2*floor(tcode/2))}
Vhalf half 0 {vdd*halfon}

* Start the SR latch from dec = 0. A decision that does not resolve leaves it there.
.ic v(xtrimmed.xcomparator.q)=0 v(xtrimmed.xcomparator.qb)={vdd}

.control
set num_threads=1
save v(dec) v(vdd)

* input that flips dec, at codes 16 and 47, and at 16 with the half step on (point 116)
foreach point 16 47 116
  if $point = 116
    alterparam tcode=16
    alterparam halfon=1
  else
    alterparam tcode=$point
    alterparam halfon=0
  end
  set low = -0.032
  set high = 0.032
  repeat 12
    let middle = ($low + $high)/2
    set middlev = "$&middle"
    alterparam vdiff=$middlev
    reset
    tran 50p 16.5n
    let decision = v(dec)[length(v(dec)) - 1]
    let supply = v(vdd)[length(v(vdd)) - 1]
    if decision > supply/2
      set high = "$middlev"
    else
      set low = "$middlev"
    end
    destroy all
  end
  let flip = ($low + $high)/2
  set flip_$point = "$&flip"
end

* search as the sequencer does it, half step on, zero input
alterparam vdiff=0
alterparam halfon=1
let code = 0
foreach weight 32 16 8 4 2 1
  let trial = code + $weight
  set trialv = "$&trial"
  alterparam tcode=$trialv
  reset
  tran 50p 16.5n
  let decision = v(dec)[length(v(dec)) - 1]
  let supply = v(vdd)[length(v(vdd)) - 1]
  if decision < supply/2
    let const.code = const.code + $weight
  end
  destroy all
end

* figures
let step_mv = 1000*($flip_16 - $flip_47)/31
let half_mv = 1000*($flip_116 - $flip_16)
let offset_mv = 1000*($flip_16 + $flip_47)/2
let spare_steps = code
if 63 - code < spare_steps
  let spare_steps = 63 - code
end
let null_code = code
let range_mv = 31.5*step_mv
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "half_mv = $&half_mv"
echo "range_mv = $&range_mv"
echo "null_code = $&null_code"
echo "spare_steps = $&spare_steps"

* A flip point at the edge of the search window means the offset is out of range.
if abs($flip_16) > 0.0315
  echo "error: no flip inside +-32 mV at code 16"
end
if abs($flip_47) > 0.0315
  echo "error: no flip inside +-32 mV at code 47"
end
.endc
.end
