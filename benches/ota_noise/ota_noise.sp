* OTA input-referred noise over the audio band
* ------------------------------------------------------------------------------
* ota_noise.sp : input-referred noise of the OTA, 20 Hz to 20 kHz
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
* The load resistors are part of the bench, and their noise, referred to the
* input through the open-loop gain, is below a tenth of a nanovolt per root
* hertz.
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
* The differential input-referred noise holds both sides, which are equal, so
* one side carries it divided by the square root of two.
.control
set num_threads=1
op
noise v(outp, outn) vin dec 20 20 20k 0
let diff_uv = 1e6 * inoise_total
let side_uv = diff_uv / sqrt(2)
print diff_uv side_uv
setplot noise1
let points = length(inoise_spectrum)
let side_20hz_nv = 1e9 * inoise_spectrum[0] / sqrt(2)
let side_20khz_nv = 1e9 * inoise_spectrum[points - 1] / sqrt(2)
print side_20hz_nv side_20khz_nv
noise v(outp, outn) vin lin 1 1k 1k
setplot noise3
let side_1khz_nv = 1e9 * inoise_spectrum / sqrt(2)
print side_1khz_nv
.endc
.end
