Differential loop gain of the op-amp at feedback factor 1/2
.include build/cells/ota_conditions.spice

* SUPPLIES
* The reference current is drawn from vdd, so i(vdd) holds it too.
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd ibias {ibias_current}
vfeed feed 0 {2*vcmi - vdd/2}

* FEEDBACK
* Each divider is compensated (equal RC in both arms), so the factor is 1/2
* from DC up. The resistors set the input common mode to vcmi.
cfp outp fbn 1p
rfp outp fbn 10meg
cfn outn fbp 1p
rfn outn fbp 10meg
csp fbp feed 1p
rsp fbp feed 10meg
csn fbn feed 1p
rsn fbn feed 10meg
cloadp outp 0 2p
cloadn outn 0 2p

* PROBE
* Middlebrook's two injections, antisymmetric on the two sides.
vinjp inp fbp dc 0 ac 0
vinjn inn fbn dc 0 ac 0
iinjp 0 inp dc 0 ac 0
iinjn 0 inn dc 0 ac 0

* DEVICE UNDER TEST
* The first-stage reset stays open.
xota inp inn outp outn vcm ibias 0 vdd vdd 0 ota

.control
set num_threads=1

* OPERATING POINT
op
let supply_ua = -i(vdd)*1e6
let first_stage_cm_v = (v(xota.first_p)+v(xota.first_n))/2
let output_cm_v = (v(outp)+v(outn))/2
print supply_ua first_stage_cm_v output_cm_v

* VOLTAGE INJECTION
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 50 1 10g
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let gain = vout/vin
wrdata loop_open.txt gain

* CURRENT INJECTION
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 50 1 10g

* LOOP GAIN
let tv = -(ac1.v(fbp)-ac1.v(fbn))/(ac1.v(inp)-ac1.v(inn))
let iy = ac2.i(vinjp)-ac2.i(vinjn)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let open_db = db(ac1.gain)
wrdata loop_gain.txt loop
meas ac loop_low find loop_db at=1
meas ac phase_low find loop_phase at=1
meas ac crossover when loop_db=0
meas ac phase_crossover find loop_phase when loop_db=0
let decade = crossover/10
meas ac open_decade find open_db at=$&decade

* FIGURES
* The open-loop gain is the loop gain over the feedback factor of 1/2.
let dc_gain_db = loop_low + 20*log10(2)
let phase_margin_deg = 180 + phase_crossover
* A loop that is positive at DC has no phase margin to report.
if abs(phase_low) > 90
  let phase_margin_deg = -180
end
let ugf_mhz = crossover/1e6
let gbw_mhz = 10^(open_decade/20)*decade/1e6
print dc_gain_db phase_margin_deg ugf_mhz gbw_mhz
.endc
.end
