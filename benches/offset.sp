Input-referred offset of the op-amp at the loop bench's operating point
.include build/cells/ota_conditions.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd ibias {ibias_current}
vfeed feed 0 {2*vcmi - vdd/2}

* FEEDBACK
* The loop bench's dividers without their capacitors, feedback factor 1/2 at DC.
rfp outp fbn 10meg
rfn outn fbp 10meg
rsp fbp feed 10meg
rsn fbn feed 10meg

* DEVICE UNDER TEST
* The first-stage reset stays open.
xota fbp fbn outp outn vcm ibias 0 vdd vdd 0 ota

.control
set num_threads=1
op

* OFFSET
* The loop holds the input difference at minus half the output difference, so a source of
* (outp - outn)/2 in series with inp, the sign of the step bench's input_offset, stands for the
* op-amp's own offset. The open-loop gain leaves it short by 2/A, under 0.1 % here.
let input_offset_mv = 1000*(v(outp)-v(outn))/2
print input_offset_mv
.endc
.end
