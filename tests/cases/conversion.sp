Residue stage over one whole conversion of ten cycles
.include build/cells/ota_conditions.spice

* The residue bench's tolerance and step. Each cycle's residue then moves by about 15 uV against finer
* steps, and the next cycle doubles it, so the case judges the common mode and not the residue.
.option reltol=1e-4

* INPUT
* 0.3172 V takes the codes 1 1 -1 0 0 1 -1 0 1 0, so every DAC level drives C1 more than once. No
* ideal residue comes within 9 mV of a threshold, so rounding cannot flip a code.
.param input=0.3172
.csparam input={input}
.param code_1=0 code_2=0 code_3=0 code_4=0 code_5=0 code_6=0 code_7=0 code_8=0 code_9=0 code_10=0

* TIMING
* A 12 MHz clock leaves each phase 40 ns and 1.67 ns of non-overlap. The early phases end 0.5 ns
* before their own, and a select opens 0.3 ns after pa ends.
.param phase=40n gap=1.67n early=0.5n tail=0.3n edge=0.1n
.param period={2*(phase+gap)}
.param sample_end={phase}
.param first_start={sample_end+gap}
.param resample_start={first_start+phase+gap}
.param last_end={first_start+9*period+phase}
.csparam first_start={first_start}
.csparam period={period}
.csparam phase={phase}
.csparam last_end={last_end}

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrefp vrefp 0 {vdd/2+0.25}
vrefn vrefn 0 {vdd/2-0.25}
vcmi vcmi 0 {vcmi}
iref vdd ibias {ibias_current}

* INPUT SOURCES
* The capacitors start from the opposite full scale, and the input steps as sampling begins.
vinp vinp 0 pwl(0 {vdd/2-input/2} {edge} {vdd/2+input/2})
vinn vinn 0 pwl(0 {vdd/2+input/2} {edge} {vdd/2-input/2})

* PHASES
* Sampling happens once. Amplify and resample repeat every cycle, and the run ends as the tenth amplify does.
vps ps 0 pwl(0 {vdd} {sample_end} {vdd} {sample_end+edge} 0)
vpse pse 0 pwl(0 {vdd} {sample_end-early} {vdd} {sample_end-early+edge} 0)
vrs rs 0 pwl(0 {vdd} {first_start-edge} {vdd} {first_start} 0)
vpa pa 0 pulse(0 {vdd} {first_start-edge} {edge} {edge} {phase} {period})
vpae pae 0 pulse(0 {vdd} {first_start-edge} {edge} {edge} {phase-early} {period})
vpr pr 0 pulse(0 {vdd} {resample_start-edge} {edge} {edge} {phase} {period})
vpre pre 0 pulse(0 {vdd} {resample_start-edge} {edge} {edge} {phase-early} {period})

* SELECTS
* The driver gates them: one high from the rising edge of pa until just after pa ends, none outside.
* The code steps halfway through each resample, while every select is low.
vgate gate 0 pulse(0 1 {first_start-edge} {edge} {edge} {phase+tail} {period})
.param step={first_start+phase+gap+phase/2}
vcode code 0 pwl(0 {code_1} {step} {code_1} {step+edge} {code_2}
+ {step+period} {code_2} {step+period+edge} {code_3}
+ {step+2*period} {code_3} {step+2*period+edge} {code_4}
+ {step+3*period} {code_4} {step+3*period+edge} {code_5}
+ {step+4*period} {code_5} {step+4*period+edge} {code_6}
+ {step+5*period} {code_6} {step+5*period+edge} {code_7}
+ {step+6*period} {code_7} {step+6*period+edge} {code_8}
+ {step+7*period} {code_8} {step+7*period+edge} {code_9}
+ {step+8*period} {code_9} {step+8*period+edge} {code_10})
bdp dp 0 v={vdd}*v(gate)*(v(code) > 0.5)
bdz dz 0 v={vdd}*v(gate)*(abs(v(code)) < 0.5)
bdn dn 0 v={vdd}*v(gate)*(v(code) < -0.5)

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

.save all @n.xdut.xota.xtail.nsg13_lv_pmos[vds] @n.xdut.xota.xtail.nsg13_lv_pmos[vdss]

.control
set num_threads=1

* CODES
* The sub-ADC decides each cycle from the ideal residue, with thresholds a quarter of Vref either side of zero.
set reference = 0.5
let ideal = $&input
let number = 0
set codes = ( )
set ideals = ( )
while number < 10
  let number = number + 1
  let code = 0
  if ideal > $reference/4
    let code = 1
  end
  if ideal < -$reference/4
    let code = -1
  end
  let ideal = 2*ideal-code*$reference
  set index = "$&number"
  if abs(ideal) > $reference*1.000001
    echo "Error: cycle $index has an ideal residue of $&ideal V, beyond Vref"
  end
  set code = "$&code"
  alterparam code_$index = $code
  set codes = ( $codes $code )
  set ideals = ( $ideals "$&ideal" )
end

* CONVERSION
reset
tran 0.5n $&last_end
let output = v(voutp)-v(voutn)
let summing_cm = (v(xdut.summing_p)+v(xdut.summing_n))/2
* The PMOS pair's input range ends where a rising common mode pulls the tail out of saturation.
let tail_margin = abs(@n.xdut.xota.xtail.nsg13_lv_pmos[vds])-@n.xdut.xota.xtail.nsg13_lv_pmos[vdss]

* FIGURES OF EACH CYCLE
set least = 1e9
set highest = -1e9
let number = 0
while number < 10
  let number = number + 1
  set index = "$&number"
  let amplify_start = $&first_start+(number-1)*$&period
  let amplify_end = amplify_start+$&phase
  meas tran output_value find output at=$&amplify_end
  meas tran summing_cm_value find summing_cm at=$&amplify_end
  * The margin is the least over the phase, since the common mode peaks as C1 joins the summing node.
  meas tran tail_margin_value min tail_margin from=$&amplify_start to=$&amplify_end
  let residue_error = 1000*(output_value-$ideals[$index])
  let margin = 1000*tail_margin_value
  echo cycle_{$index}_code = $codes[$index]
  echo cycle_{$index}_ideal_v = $ideals[$index]
  echo cycle_{$index}_output_v = "$&output_value"
  echo cycle_{$index}_residue_error_mv = "$&residue_error"
  echo cycle_{$index}_summing_cm_v = "$&summing_cm_value"
  echo cycle_{$index}_tail_margin_mv = "$&margin"
  if margin < $least
    set least = "$&margin"
  end
  if summing_cm_value > $highest
    set highest = "$&summing_cm_value"
  end
end

* FIGURES
echo "least_tail_margin_mv = $least"
echo "highest_summing_cm_v = $highest"
.endc
.end
