* OTA input-referred offset, one mismatch sample
* ------------------------------------------------------------------------------
* ota_offset.sp : input offset of the OTA in a unity DC loop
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

rload_p outp vcm 200k
rload_n outn vcm 200k

* ------------------------------------------------------------------------------
* Unity negative feedback
* ------------------------------------------------------------------------------
* The OTA inverts, so the differential output is fed back with its own sign.
* The input then settles at the offset times A / (1 + A), which is within
* 0.3 % of the offset for a gain of 50 dB.
bin_p inp 0 v = v(vcm) + (v(outp) - v(outn)) / 2
bin_n inn 0 v = v(vcm) - (v(outp) - v(outn)) / 2

.nodeset v(outp)=0.45 v(outn)=0.45

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let offset_uv = (v(inp) - v(inn)) * 1e6
let out_mv = (v(outp) - v(outn)) * 1e3
print offset_uv out_mv
.endc
.end
