Input-referred noise of the residue stage, sampled and amplified
.include build/cells/ota_conditions.spice

* SAMPLE OR AMPLIFY
* The control section sets sample to 1 for input sampling and to 0 for amplify with D = 0.
.param sample=1

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrefp vrefp 0 {vdd/2+0.25}
vrefn vrefn 0 {vdd/2-0.25}
vcmi vcmi 0 {vcmi}
iref vdd ibias {ibias_current}

* INPUT
* The AC unit on vinp only gives .noise a source. The bench refers its figures to the input itself.
vinp vinp 0 dc {vdd/2} ac 1
vinn vinn 0 {vdd/2}

* PHASES
vps ps 0 {vdd*sample}
vpse pse 0 {vdd*sample}
vrs rs 0 {vdd*sample}
vpa pa 0 {vdd*(1-sample)}
vpae pae 0 {vdd*(1-sample)}
vpr pr 0 0
vpre pre 0 0
vdp dp 0 0
vdz dz 0 {vdd*(1-sample)}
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

* HELD CHARGE
* C1 and C2 keep their charge when the inner plates open and amplify joins it on the summing node, so the
* sampled part is that charge over C1 + C2, the differential voltage across C1 and C2 in parallel.
* Each voltage is read across the stage's own nets, which keep their names in the extracted netlist. That takes in
* the white noise of cap_cmim's 55 mOhm series resistors, about 0.05 % of the sampled figure over this band.
* The sized point gives C1 to C4 the same count of units, so each holds half.
.param c1_share=0.5 c2_share=0.5
bheld held 0 v = c1_share*(v(xdut.inner_p)-v(xdut.outer_p)) + c2_share*(v(xdut.summing_p)-v(xdut.fed_p))
+ - c1_share*(v(xdut.inner_n)-v(xdut.outer_n)) - c2_share*(v(xdut.summing_n)-v(xdut.fed_n))

* CHARGE AT DC
* The summing nodes float in amplify. A noiseless resistor across each capacitor, in proportion to its
* share, closes the loop at DC with the capacitors' own ratio, so the noise gain is amplify's at every
* frequency. At 100 MOhm they outweigh the leakage at the summing nodes, which a 40 ns phase never sees
* but which would open the loop of a stationary .noise at low frequencies. A tenth of it moves no figure.
* A common-mode servo puts the summing nodes at vcmi, as the held charge does, and carries no difference.
.param dc_resistance=0.5e8
rdc_c1 xdut.inner_p xdut.outer_p {dc_resistance/c1_share} noisy=0
rdc_c2 xdut.summing_p xdut.fed_p {dc_resistance/c2_share} noisy=0
rdc_c3 xdut.inner_n xdut.outer_n {dc_resistance/c1_share} noisy=0
rdc_c4 xdut.summing_n xdut.fed_n {dc_resistance/c2_share} noisy=0
bsumming_cm summing_cm 0 v = (v(xdut.summing_p)+v(xdut.summing_n))/2
gservo_p xdut.summing_p 0 summing_cm vcmi 100u
gservo_n xdut.summing_n 0 summing_cm vcmi 100u

.control
set num_threads=1

* SAMPLING
* 1 Hz to 100 GHz, two decades past the switches' corner, since a decade more at either end adds about 1 %.
alterparam sample=1
reset
noise v(held) vinp dec 20 1 1e11
let sampled = 1000*onoise_total
set sampled = "$&sampled"

* A failed analysis would leave the last one's onoise_total behind, so each phase reads its own plots only.
destroy all

* AMPLIFY
alterparam sample=0
reset

* OPERATING POINT
* Amplify's own has the summing nodes at vcmi and no difference across the outputs.
op
let drift_p = abs(v(xdut.summing_p)-v(vcmi))
let drift_n = abs(v(xdut.summing_n)-v(vcmi))
let imbalance = abs(v(voutp)-v(voutn))
set refused = 0
if drift_p > 5e-3 | drift_n > 5e-3 | imbalance > 1e-3
  echo "Error: amplify settles $&drift_p V and $&drift_n V from vcmi with $&imbalance V across the outputs"
  set refused = 1
end

* OUTPUT NOISE
noise v(voutp,voutn) vinp dec 20 1 1e11
let amplified = 1000*onoise_total/2
set amplified = "$&amplified"

* FIGURES
* ngspice takes an unknown output node for a new, silent one, so a part of nothing is refused.
if $sampled <= 0 | $amplified <= 0
  echo "Error: a part of the noise is $sampled mV sampled and $amplified mV amplified"
  set refused = 1
end
if $refused = 0
  let total = sqrt($sampled^2+$amplified^2)
  echo "sampled_noise_mv = $sampled"
  echo "amplify_noise_mv = $amplified"
  echo "total_noise_mv = $&total"
end
.endc
.end
