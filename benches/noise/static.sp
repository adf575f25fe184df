* Integrator held static with the sized noise source at its input
* ------------------------------------------------------------------------------
* static.sp : static noise case of the integrator
* ------------------------------------------------------------------------------
* run.sh puts the corner header, the netlist, resistors.inc and source.inc
* (noise_sigma, noise_density and the source vnoise on net noise) in front of
* this deck, in place of its title line, with the lengths of the run in
* clocks: settle (discarded), records and points (of each record).

.param clock   = 250n
.param bin     = {1 / (clock * points)}
.csparam clock   = {clock}
.csparam settle  = {settle}
.csparam records = {records}
.csparam points  = {points}
.csparam bin     = {bin}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vcm   vcm   0 0.45
vrefp vrefp 0 0.90
vrefn vrefn 0 0
iref  vdd   iref 200n

* ------------------------------------------------------------------------------
* Balanced bits, held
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
* Inputs on vcm, DC servo and the noise source
* ------------------------------------------------------------------------------
* The source steps at mid-clock and the record is read at the clock instants,
* half a clock from every step, as the plan sets for the modulator bench.
vsig   sig   0 dc 0 ac 1
gservo 0     servo outp outn 3m
cservo servo 0 1
rservo servo 0 1g
bin_p  inp   0 v = v(vcm) + (v(sig) + v(servo) + v(noise)) / 2
bin_n  inn   0 v = v(vcm) - (v(sig) + v(servo) + v(noise)) / 2

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xdut inp inn dp1 dp2 dp3 dp4 dp5 dp6 dn1 dn2 dn3 dn4 dn5 dn6 outp outn
+    vcm iref vrefp vrefn vdd 0 integrator

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

.nodeset v(outp)=0.45 v(outn)=0.45
.options klu

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save sig noise outp outn
op

* Transfer from the source to the differential output, on a grid of a
* sixteenth of a bin that starts half a step above 0 Hz and ends at 48 bins
let fine = bin / 16
let first_f = fine / 2
let last_f = first_f + 767 * fine
ac lin 768 $&first_f $&last_f
let gain_sq = mag((v(outp) - v(outn)) / v(sig)) ^ 2
wrdata transfer.txt gain_sq

* Record, read at the clock instants after the discarded start
let tstart = settle * clock
let tstop = (settle + records * points) * clock
tran $&clock $&tstop $&tstart
linearize outp outn noise
let diff = v(outp) - v(outn)
let drawn = v(noise)
wrdata record.txt diff drawn
.endc
.end
