* OTA open-loop gain, unity-gain frequency and phase margin
* ------------------------------------------------------------------------------
* ota_ac.sp : open-loop AC response of the OTA
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vcm   vcm  0 0.45
iref  vdd  iref 200n

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xdut inp inn outp outn vcm iref vdd 0 ota

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

* ------------------------------------------------------------------------------
* Input with the differential loop closed at DC only
* ------------------------------------------------------------------------------
* The outputs reach the inputs through a low-pass of 0.16 mHz, so the loop
* holds the differential output at zero for the operating point and is open
* at every frequency of the analysis.
vin   vin  0 dc 0 ac 1
lfb_p fb_p outp 1e6
lfb_n fb_n outn 1e6
cfb_p fb_p 0 1
cfb_n fb_n 0 1
bin_p inp 0 v = v(vcm) + v(vin) / 2 - (v(fb_p) - v(fb_n)) / 2
bin_n inn 0 v = v(vcm) - v(vin) / 2 + (v(fb_p) - v(fb_n)) / 2

.nodeset v(outp)=0.45 v(outn)=0.45

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
ac dec 40 10 1g
let gain = -(v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_mag = db(gain)
let phase = 180 / pi * cph(gain)
meas ac gain_db find gain_mag at=10
meas ac unity when gain_mag=0
meas ac phase_unity find phase when gain_mag=0
let gbw_mhz = unity / 1e6
let pm_deg = 180 + phase_unity
print gbw_mhz pm_deg
.endc
.end
