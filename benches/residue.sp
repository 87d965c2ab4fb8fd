Residue of the stage over sample, amplify, resample and amplify again
.include build/cells/ota_conditions.spice
.include build/cells/mdac_conditions.spice

* At the default tolerance the residue moves by tens of microvolts with the time step. With this one and
* 0.5 ns steps it stays within 5 uV of 0.02 ns steps at tt and ss_hot.
.option reltol=1e-4

* SEQUENCE
* The control section sets these for each sequence and run.
.param input=0.5 code_first=1 code_second=1
.param amplify_first=40n amplify_second=40n

* TIMING
* A 12 MHz clock leaves each phase 40 ns and 1.67 ns of non-overlap. The early phases end 0.5 ns
* before their own, and a select opens 0.3 ns after pa ends.
.param phase=40n gap=1.67n early=0.5n tail=0.3n edge=0.1n
.param sample_end={phase}
.param first_start={sample_end+gap}
.param first_end={first_start+amplify_first}
.param resample_start={first_end+gap}
.param resample_end={resample_start+phase}
.param second_start={resample_end+gap}
.param second_end={second_start+amplify_second}
.csparam first_end={first_end}
.csparam second_end={second_end}
.csparam supply={vdd}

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
vrs rs 0 pwl(0 {vdd} {first_start-edge} {vdd} {first_start} 0)
vpa pa 0 pwl(0 0 {first_start-edge} 0 {first_start} {vdd} {first_end} {vdd} {first_end+edge} 0
+ {second_start-edge} 0 {second_start} {vdd} {second_end} {vdd} {second_end+edge} 0)
vpae pae 0 pwl(0 0 {first_start-edge} 0 {first_start} {vdd} {first_end-early} {vdd} {first_end-early+edge} 0
+ {second_start-edge} 0 {second_start} {vdd} {second_end-early} {vdd} {second_end-early+edge} 0)
vpr pr 0 pwl(0 0 {resample_start-edge} 0 {resample_start} {vdd} {resample_end} {vdd} {resample_end+edge} 0)
vpre pre 0 pwl(0 0 {resample_start-edge} 0 {resample_start} {vdd} {resample_end-early} {vdd}
+ {resample_end-early+edge} 0)

* SELECTS
* The driver gates them: one high from the rising edge of pa until just after pa ends, none outside.
.param dp_first={vdd*(code_first==1)} dz_first={vdd*(code_first==0)} dn_first={vdd*(code_first==-1)}
.param dp_second={vdd*(code_second==1)} dz_second={vdd*(code_second==0)} dn_second={vdd*(code_second==-1)}
vdp dp 0 pwl(0 0 {first_start-edge} 0 {first_start} {dp_first} {first_end+tail} {dp_first}
+ {first_end+tail+edge} 0 {second_start-edge} 0 {second_start} {dp_second} {second_end+tail} {dp_second}
+ {second_end+tail+edge} 0)
vdz dz 0 pwl(0 0 {first_start-edge} 0 {first_start} {dz_first} {first_end+tail} {dz_first}
+ {first_end+tail+edge} 0 {second_start-edge} 0 {second_start} {dz_second} {second_end+tail} {dz_second}
+ {second_end+tail+edge} 0)
vdn dn 0 pwl(0 0 {first_start-edge} 0 {first_start} {dn_first} {first_end+tail} {dn_first}
+ {first_end+tail+edge} 0 {second_start-edge} 0 {second_start} {dn_second} {second_end+tail} {dn_second}
+ {second_end+tail+edge} 0)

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

* SWITCH REPLICAS
* A copy of the input and the feedback gate, closed, each fed 1 uA at the level where its
* conductance is least, for the on-resistance at this corner.
.param level_input={vdd/2} level_feedback={vdd/2}
vlevel_input level_input 0 {level_input}
xreplica_input_nmos level_input vdd replica_input 0 sg13_lv_nmos w={input_nmos_w} l={input_nmos_l} ng={input_nmos_ng}
xreplica_input_pmos level_input 0 replica_input vdd sg13_lv_pmos w={input_pmos_w} l={input_pmos_l} ng={input_pmos_ng}
ireplica_input 0 replica_input 1u
vlevel_feedback level_feedback 0 {level_feedback}
xreplica_feedback_nmos level_feedback vdd replica_feedback 0 sg13_lv_nmos w={feedback_nmos_w} l={feedback_nmos_l}
+ ng={feedback_nmos_ng}
xreplica_feedback_pmos level_feedback 0 replica_feedback vdd sg13_lv_pmos w={feedback_pmos_w} l={feedback_pmos_l}
+ ng={feedback_pmos_ng}
ireplica_feedback 0 replica_feedback 1u

.control
set num_threads=1

* ON-RESISTANCE
* The largest over the output's swing of 0.25 V each way about vdd/2.
set input_kohm = 0
set feedback_kohm = 0
foreach shift -0.25 0 0.25
  alterparam level_input = $&supply/2+$shift
  alterparam level_feedback = $&supply/2+$shift
  reset
  op
  let input_resistance = (v(replica_input)-v(level_input))/1e-6/1000
  let feedback_resistance = (v(replica_feedback)-v(level_feedback))/1e-6/1000
  if input_resistance > $input_kohm
    set input_kohm = "$&input_resistance"
  end
  if feedback_resistance > $feedback_kohm
    set feedback_kohm = "$&feedback_resistance"
  end
end
echo "input_switch_kohm = $input_kohm"
echo "feedback_switch_kohm = $feedback_kohm"

* SEQUENCES
* Each code at its largest in-range step, the second code following from the first residue, and two
* sequences from a zero first residue whose second code is forced to +1 and to -1. A second code of
* 9 follows the first residue.
set names = ( plus zero minus forced_plus forced_minus )
set inputs = ( 0.5 0.25 -0.5 0.25 0.25 )
set firsts = ( 1 0 -1 1 1 )
set seconds = ( 9 9 9 1 -1 )
set reference = 0.5
set settle = 0
set residue = 0
set recycled = 0
set worst = none
set refused = 0
set index = 0
foreach name $names
  let index = $index + 1
  set index = "$&index"
  let vin = $inputs[$index]
  let code_first = $firsts[$index]
  let code_second = $seconds[$index]

  * IDEAL RESIDUES
  * The sub-ADC's thresholds sit at a quarter of Vref either side of zero.
  let ideal_first = 2*vin-code_first*$reference
  if code_second = 9
    let code_second = 0
    if ideal_first > $reference/4
      let code_second = 1
    end
    if ideal_first < -$reference/4
      let code_second = -1
    end
  end
  let ideal_second = 2*ideal_first-code_second*$reference
  if abs(ideal_first) > $reference*1.000001 | abs(ideal_second) > $reference*1.000001
    echo "Error: sequence $name has an ideal residue beyond Vref ($&ideal_first V, $&ideal_second V)"
    set refused = 1
  end
  set code_first = "$&code_first"
  set code_second = "$&code_second"
  set ideal_first = "$&ideal_first"
  set ideal_second = "$&ideal_second"
  alterparam input = $inputs[$index]
  alterparam code_first = $code_first
  alterparam code_second = $code_second

  * AS CLOCKED
  alterparam amplify_first = 40n
  alterparam amplify_second = 40n
  reset
  tran 0.5n $&second_end
  let output = v(voutp)-v(voutn)
  meas tran first_value find output at=$&first_end
  meas tran second_value find output at=$&second_end
  wrdata residue_{$name}.txt output
  set first_value = "$&first_value"
  set second_value = "$&second_value"

  * FIRST AMPLIFY TEN TIMES LONGER
  alterparam amplify_first = 400n
  reset
  tran 0.5n $&first_end
  let output = v(voutp)-v(voutn)
  meas tran first_long find output at=$&first_end
  wrdata residue_{$name}_first_long.txt output
  set first_long = "$&first_long"

  * SECOND AMPLIFY TEN TIMES LONGER
  alterparam amplify_first = 40n
  alterparam amplify_second = 400n
  reset
  tran 0.5n $&second_end
  let output = v(voutp)-v(voutn)
  meas tran second_long find output at=$&second_end
  wrdata residue_{$name}_second_long.txt output

  * FIGURES OF THE SEQUENCE
  let settle_first = 1000*abs({$first_value}-{$first_long})
  let settle_second = 1000*abs({$second_value}-second_long)
  let residue_first = 1000*abs({$first_value}-{$ideal_first})
  let residue_second = 1000*abs({$second_value}-{$ideal_second})
  echo {$name}_ideal_first_v = $ideal_first
  echo {$name}_ideal_second_v = $ideal_second
  echo {$name}_first_v = $first_value
  echo {$name}_second_v = $second_value
  echo {$name}_settle_first_mv = "$&settle_first"
  echo {$name}_settle_second_mv = "$&settle_second"
  echo {$name}_residue_error_mv = "$&residue_first"
  echo {$name}_recycled_error_mv = "$&residue_second"
  if settle_first > $settle
    set settle = "$&settle_first"
    set worst = $name
  end
  if settle_second > $settle
    set settle = "$&settle_second"
    set worst = $name
  end
  if residue_first > $residue
    set residue = "$&residue_first"
  end
  if residue_second > $recycled
    set recycled = "$&residue_second"
  end
end

* FIGURES
* Nothing is printed for a refused input, so every row of the bench fails.
if $refused = 0
  echo "settle_error_mv = $settle"
  echo "residue_error_mv = $residue"
  echo "recycled_error_mv = $recycled"
  echo "worst sequence: $worst"
end
.endc
.end
