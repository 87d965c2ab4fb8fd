Output common mode after a 50 mV step on vcm
.include build/cells/ota_conditions.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 pwl(0 {vdd/2} 100n {vdd/2} 100.1n {vdd/2+0.05})
iref vdd ibias {ibias_current}
vfeed feed 0 {2*vcmi - vdd/2}

* FEEDBACK
cfp outp inn 1p
rfp outp inn 10meg
cfn outn inp 1p
rfn outn inp 10meg
csp inp feed 1p
rsp inp feed 10meg
csn inn feed 1p
rsn inn feed 10meg
cloadp outp 0 2p
cloadn outn 0 2p

* DEVICE UNDER TEST
* The first-stage reset stays open.
xota inp inn outp outn vcm ibias 0 vdd vdd 0 ota

.control
set num_threads=1
tran 0.2n 500n

* FIGURES
let output_cm = (v(outp)+v(outn))/2
meas tran cm_before find output_cm at=99n
meas tran cm_at_40ns find output_cm at=140n
meas tran cm_final find output_cm at=500n
meas tran cm_peak max output_cm from=100n to=500n
let cm_error_mv = 1000*abs(cm_at_40ns-cm_final)
let cm_overshoot_pct = 100*(cm_peak-cm_final)/(cm_final-cm_before)
print cm_error_mv cm_overshoot_pct
wrdata cmfb_common_mode.txt output_cm
.endc
.end
