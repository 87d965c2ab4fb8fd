Closed-loop gain and settling of the stage at two input levels, for mismatch samples
.include build/cells/ota_conditions.spice

* The residue bench's tolerance and step. With them its residue stays within 5 uV of 0.02 ns steps at tt
* and ss_hot, where the default tolerance moves it by tens of microvolts.
.option reltol=1e-4

* LEVEL
* The control section sets these for each level and run.
.param input=0.25 amplify=40n

* TIMING
* As the residue bench, up to the end of its first amplify, with D = 0.
.param phase=40n gap=1.67n early=0.5n tail=0.3n edge=0.1n
.param sample_end={phase}
.param amplify_start={sample_end+gap}
.param amplify_end={amplify_start+amplify}
* Each run stops an edge past the reading, since a measure at a run's last point can fall outside it by
* rounding.
.param stop={amplify_end+edge}
.csparam sample_end={sample_end}
.csparam amplify_end={amplify_end}
.csparam stop={stop}

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrefp vrefp 0 {vdd/2+0.25}
vrefn vrefn 0 {vdd/2-0.25}
vcmi vcmi 0 {vcmi}
iref vdd ibias {ibias_current}

* INPUT
* The capacitors start from the opposite full scale, and the input steps as sampling begins.
vinp vinp 0 pwl(0 {vdd/2-input/2} {edge} {vdd/2+input/2})
vinn vinn 0 pwl(0 {vdd/2+input/2} {edge} {vdd/2-input/2})

* PHASES
vps ps 0 pwl(0 {vdd} {sample_end} {vdd} {sample_end+edge} 0)
vpse pse 0 pwl(0 {vdd} {sample_end-early} {vdd} {sample_end-early+edge} 0)
vrs rs 0 pwl(0 {vdd} {amplify_start-edge} {vdd} {amplify_start} 0)
vpa pa 0 pwl(0 0 {amplify_start-edge} 0 {amplify_start} {vdd} {amplify_end} {vdd} {amplify_end+edge} 0)
vpae pae 0 pwl(0 0 {amplify_start-edge} 0 {amplify_start} {vdd} {amplify_end-early} {vdd}
+ {amplify_end-early+edge} 0)
vpr pr 0 0
vpre pre 0 0

* SELECTS
* dz alone, from the rising edge of pa until just after pa ends.
vdp dp 0 0
vdz dz 0 pwl(0 0 {amplify_start-edge} 0 {amplify_start} {vdd} {amplify_end+tail} {vdd}
+ {amplify_end+tail+edge} 0)
vdn dn 0 0

* COMPLEMENTS
epsb psb vdd ps 0 -1
epseb pseb vdd pse 0 -1
ersb rsb vdd rs 0 -1
epab pab vdd pa 0 -1
epaeb paeb vdd pae 0 -1
eprb prb vdd pr 0 -1
epreb preb vdd pre 0 -1
edpb dpb vdd dp 0 -1
edzb dzb vdd dz 0 -1
ednb dnb vdd dn 0 -1

* DEVICE UNDER TEST
xdut vinp vinn voutp voutn vrefp vrefn vcm vcmi ibias ps psb pse pseb rs rsb pa pab pae paeb pr prb pre preb
+ dp dpb dz dzb dn dnb vdd 0 mdac

.control
set num_threads=1

* LEVELS
* Each level's residue is a full-scale 0.5 V step from the outputs shorted in sampling.
set names = ( plus minus )
set inputs = ( 0.25 -0.25 )
set sampled = ( )
set longs = ( )
set settle = 0
set worst = none
set refused = 0
set index = 0
foreach name $names
  let index = $index + 1
  set index = "$&index"
  alterparam input = $inputs[$index]

  * AS CLOCKED
  * A measure that fails leaves the 1e30 before it, which the level's check refuses.
  alterparam amplify = 40n
  reset
  tran 0.5n $&stop
  let output = v(voutp)-v(voutn)
  let input_voltage = v(vinp)-v(vinn)
  let sampled_input = 1e30
  let clocked = 1e30
  meas tran sampled_input find input_voltage at=$&sample_end
  meas tran clocked find output at=$&amplify_end
  wrdata gain_{$name}.txt output
  set input_level = "$&sampled_input"
  set clocked = "$&clocked"

  * AMPLIFY TEN TIMES LONGER
  alterparam amplify = 400n
  reset
  tran 0.5n $&stop
  let output = v(voutp)-v(voutn)
  let first_stage_cm = (v(xdut.xota.first_p)+v(xdut.xota.first_n))/2
  let long = 1e30
  let first_cm = 1e30
  meas tran long find output at=$&amplify_end
  meas tran first_cm find first_stage_cm at=$&amplify_end
  wrdata gain_{$name}_long.txt output
  set long = "$&long"
  set first_cm = "$&first_cm"

  * FIGURES OF THE LEVEL
  if abs($input_level) > 1e29 | abs($clocked) > 1e29 | abs($long) > 1e29 | abs($first_cm) > 1e29
    echo "Error: level $name measured nothing at one of its readings"
    set refused = 1
  else
    let settle_level = 1000*abs(($clocked)-($long))
    echo {$name}_input_v = $input_level
    echo {$name}_clocked_v = $clocked
    echo {$name}_long_v = $long
    echo {$name}_settle_mv = "$&settle_level"
    echo {$name}_first_stage_cm_v = $first_cm
    set sampled = ( $sampled $input_level )
    set longs = ( $longs $long )
    if $index = 1
      set first_stage_cm = $first_cm
    end
    if settle_level > $settle
      set settle = "$&settle_level"
      set worst = $name
    end
  end
end

* FIGURES
* The gain is a charge transfer between the settled residues of the two levels. first_stage_cm_v is the
* first level's, at the end of its long amplify. Nothing is printed after a failed reading, so every row
* of the bench fails.
if $refused = 0
  let closed_loop_gain = (($longs[1])-($longs[2]))/(($sampled[1])-($sampled[2]))
  echo "closed_loop_gain = $&closed_loop_gain"
  echo "settle_error_mv = $settle"
  echo "first_stage_cm_v = $first_stage_cm"
  echo "worst level: $worst"
end
.endc
.end
