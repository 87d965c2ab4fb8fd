Charge transfer of the residue stage's amplify phase on the op-amp
.include build/cells/ota_conditions.spice

* The unit stands in for the residue stage's sized capacitor until its sized point holds one.
.param unit_side=11.78u
.param amplify_start=100n
.param amplify_end=500n
.csparam amplify_start={amplify_start}
.csparam amplify_end={amplify_end}
.csparam supply={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vcmi}
iref vdd ibias {ibias_current}

* STIMULUS
* A 0.25 V differential input with the DAC at vcm (D = 0) steps the output from 0 V to 0.5 V.
vinp inp 0 {vdd/2+0.125}
vinn inn 0 {vdd/2-0.125}

* OFFSET
* A differential offset in series with the op-amp's positive input, 0 V unless the offset case sets it.
.param input_offset=0
voffset offset_input summing_n {input_offset}

* PHASES
* The summing nodes open 2 ns before amplify (bottom-plate sampling), the input switches 1 ns before.
* The first-stage reset closes with input sampling and opens on the rising edge of amplify.
vearly early 0 pwl(0 1 {amplify_start-2n} 1 {amplify_start-1.9n} 0)
vsample sample 0 pwl(0 1 {amplify_start-1n} 1 {amplify_start-0.9n} 0)
vamplify amplify 0 pwl(0 0 {amplify_start-0.1n} 0 {amplify_start} 1)
vreset rs 0 pwl(0 {vdd} {amplify_start-0.1n} {vdd} {amplify_start} 0)
vreset_bar rsb 0 pwl(0 0 {amplify_start-0.1n} 0 {amplify_start} {vdd})
.model ideal aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=1 log=true)

* SAMPLING
areset_p early (summing_p vcmi) ideal
areset_n early (summing_n vcmi) ideal
asample_cs_p sample (bottom_cs_p inp) ideal
asample_cs_n sample (bottom_cs_n inn) ideal
asample_cf_p sample (bottom_cf_p inp) ideal
asample_cf_n sample (bottom_cf_n inn) ideal
ashort sample (outp outn) ideal

* AMPLIFY
adac_p amplify (bottom_cs_p vcm) ideal
adac_n amplify (bottom_cs_n vcm) ideal
afeedback_p amplify (bottom_cf_p outp) ideal
afeedback_n amplify (bottom_cf_n outn) ideal

* CAPACITORS
xcs_p summing_p bottom_cs_p cap_cmim w={unit_side} l={unit_side}
xcs_n summing_n bottom_cs_n cap_cmim w={unit_side} l={unit_side}
xcf_p summing_p bottom_cf_p cap_cmim w={unit_side} l={unit_side}
xcf_n summing_n bottom_cf_n cap_cmim w={unit_side} l={unit_side}
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* CHARGE AT DC
* The summing nodes float in amplify. For the feedback-factor probe each capacitor gets a resistor of
* equal time constant and each summing node the sampled charge as a current, so that the operating
* point is the amplify phase's own, with the differential loop closed. They are 1e15 Ohm and 0 A in the transient.
* The op-amp's gate capacitance keeps no charge here, so under an offset the probe's output differs from
* the transient's by the offset times Cgg / C, 4 mV for 20 mV at tt.
.param dc_time=1m
.param unit_nominal={1.5e-3*unit_side*unit_side+160e-12*unit_side}
.csparam dc_resistance={dc_time/unit_nominal}
.csparam sampled_current_p={2*unit_nominal*(vcmi-vdd/2-0.125)/dc_time}
.csparam sampled_current_n={2*unit_nominal*(vcmi-vdd/2+0.125)/dc_time}
rdc_cs_p summing_p bottom_cs_p 1e15
rdc_cf_p summing_p bottom_cf_p 1e15
rdc_cs_n summing_n bottom_cs_n 1e15
rdc_cf_n summing_n bottom_cf_n 1e15
isampled_p 0 summing_p dc 0
isampled_n 0 summing_n dc 0

* PROBE
* A zero source between each output pin and its net, driven only in the feedback-factor probe.
vbreak_p amplifier_p outp dc 0 ac 0
vbreak_n amplifier_n outn dc 0 ac 0

* DEVICE UNDER TEST
* outp feeds back to the op-amp's inn, so C1 and C2 of the positive side sit on inn.
xota offset_input summing_p amplifier_p amplifier_n vcm ibias rs rsb vdd 0 ota

.control
set num_threads=1
tran 0.05n $&amplify_end

* STEP
* The time constant comes from the error at two times after slewing has ended.
let output = v(outp)-v(outn)
let end_time = amplify_end
let at_40ns = amplify_start+40n
let fit_start = amplify_start+15n
let fit_end = amplify_start+35n
meas tran output_end find output at=$&end_time
meas tran output_40ns find output at=$&at_40ns
meas tran output_fit_start find output at=$&fit_start
meas tran output_fit_end find output at=$&fit_end
let step_error_mv = 1000*abs(output_40ns-output_end)
let time_constant_ns = 1e9*(fit_end-fit_start)/ln(abs(output_fit_start-output_end)/abs(output_fit_end-output_end))
wrdata step_output.txt output
print step_error_mv time_constant_ns

* FEEDBACK FACTOR
* The switches held in amplify, the outputs driven through the probe sources.
alter @vearly[pwl] = [ 0 0 1 0 ]
alter @vsample[pwl] = [ 0 0 1 0 ]
alter @vamplify[pwl] = [ 0 1 1 1 ]
alter @vreset[pwl] = [ 0 0 1 0 ]
alter @vreset_bar[pwl] = [ 0 $&supply 1 $&supply ]
alter rdc_cs_p = $&dc_resistance
alter rdc_cf_p = $&dc_resistance
alter rdc_cs_n = $&dc_resistance
alter rdc_cf_n = $&dc_resistance
alter @isampled_p[dc] = $&sampled_current_p
alter @isampled_n[dc] = $&sampled_current_n
op
let probe_output = v(outp)-v(outn)
print probe_output
alter @vbreak_p[acmag] = 0.5
alter @vbreak_n[acmag] = 0.5
alter @vbreak_n[acphase] = 180
ac lin 1 1meg 1meg
let feedback_factor = real((v(summing_p)-v(summing_n))/(v(outp)-v(outn)))
print feedback_factor
.endc
.end
