* Integrator input-referred noise over the audio band
* ------------------------------------------------------------------------------
* noise.sp : input-referred noise of the integrator, 20 Hz to 20 kHz
* ------------------------------------------------------------------------------
* run.sh puts the corner header, the netlist and resistors.inc in front of
* this deck, in place of its title line.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vcm   vcm   0 0.45
vrefp vrefp 0 0.90
vrefn vrefn 0 0
iref  vdd   iref 200n

* ------------------------------------------------------------------------------
* Balanced bits: three taps of each side high
* ------------------------------------------------------------------------------
vdp1 dp1 0 {vdd}
vdp2 dp2 0 {vdd}
vdp3 dp3 0 {vdd}
vdp4 dp4 0 0
vdp5 dp5 0 0
vdp6 dp6 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 0
vdn4 dn4 0 {vdd}
vdn5 dn5 0 {vdd}
vdn6 dn6 0 {vdd}

* ------------------------------------------------------------------------------
* Inputs on vcm and DC servo
* ------------------------------------------------------------------------------
* The servo of the integ bench nulls the offset at the operating point and
* crosses unity near 0.1 Hz, far below the band. Its resistor, the loads and
* the behavioural inputs are noiseless, so that every noise source is the
* integrator's.
vsig   sig   0 dc 0 ac 1
gservo 0     servo outp outn 3m
cservo servo 0 1
rservo servo 0 1g noisy=0
bin_p  inp   0 v = v(vcm) + (v(sig) + v(servo)) / 2
bin_n  inn   0 v = v(vcm) - (v(sig) + v(servo)) / 2

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xdut inp inn dp1 dp2 dp3 dp4 dp5 dp6 dn1 dn2 dn3 dn4 dn5 dn6 outp outn
+    vcm iref vrefp vrefn vdd 0 integrator

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k noisy=0
rload_n outn vcm 200k noisy=0

.nodeset v(outp)=0.45 v(outn)=0.45

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The noise of the differential output is referred to the differential input
* through the transfer from vsig. The first sweep keeps the integral of every
* device for the split (devices.txt).
.control
set num_threads=1
op

* Densities at 100 Hz, 1 kHz and 10 kHz, in the first plot
noise v(outp, outn) vsig dec 1 100 10k
let density_100hz_nv = 1e9 * noise1.inoise_spectrum[0]
let density_1khz_nv = 1e9 * noise1.inoise_spectrum[1]
let density_10khz_nv = 1e9 * noise1.inoise_spectrum[2]
print density_100hz_nv density_1khz_nv density_10khz_nv

* Band integral, and the integral of every device
noise v(outp, outn) vsig dec 1000 20 20k 1
print all > devices.txt
* Density curve of the band, for the shaped source of the modulator's full form
wrdata density.txt noise3.inoise_spectrum
let total_uv = 1e6 * inoise_total
print total_uv

* Band above the flicker corner of an 8192-point record
noise v(outp, outn) vsig dec 1000 1.46k 20k 1
let band_high_uv = 1e6 * inoise_total
print band_high_uv
.endc
.end
