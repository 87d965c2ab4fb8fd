Op-amp start-up from a given state of every node
.include build/cells/ota_conditions.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd ibias {ibias_current}
vfeed feed 0 {2*vcmi - vdd/2}

* FEEDBACK
* Smaller resistors than the loop bench, so that the input common mode
* settles within the run.
cfp outp inn 1p
rfp outp inn 100k
cfn outn inp 1p
rfn outn inp 100k
csp inp feed 1p
rsp inp feed 100k
csn inn feed 1p
rsn inn feed 100k
cloadp outp 0 2p
cloadn outn 0 2p

* DEVICE UNDER TEST
* The first-stage reset stays open.
xota inp inn outp outn vcm ibias 0 vdd vdd 0 ota

.control
set num_threads=1
tran 1n 3u
meas tran final_outp find v(outp) at=3u
meas tran final_outn find v(outn) at=3u
meas tran final_first_p find v(xota.first_p) at=3u
meas tran final_first_n find v(xota.first_n) at=3u
meas tran final_fold_p find v(xota.fold_p) at=3u
meas tran final_tail find v(xota.tail) at=3u
meas tran final_cmfb_gate find v(xota.cmfb_gate) at=3u
meas tran final_bias_p find v(xota.bias_p) at=3u
op
let settled_outp = v(outp)
let settled_outn = v(outn)
let settled_first_p = v(xota.first_p)
let settled_first_n = v(xota.first_n)
let settled_fold_p = v(xota.fold_p)
let settled_tail = v(xota.tail)
let settled_cmfb_gate = v(xota.cmfb_gate)
let settled_bias_p = v(xota.bias_p)
print settled_outp settled_outn settled_first_p settled_first_n settled_fold_p settled_tail settled_cmfb_gate settled_bias_p
.endc
.end
