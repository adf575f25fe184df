* timing.sp : transient cost of the first integrator
* ------------------------------------------------------------------------------
* The run folder holds header.spice (model corner, clock count and maximum
* step), integrator.spice and stimulus.spice (tap bits, input noise and the
* time of the first clock), written by run.sh and netlist.tcl. Its .spiceinit
* names the bias and gate nets of the synthetic or the extracted integrator
* (vbn_probe, vbp_probe, vgp_probe, vgn_probe).

.include header.spice
.include integrator.spice
.include stimulus.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

* Every supply and reference ramps from zero over 2 us, so the operating
* point at t = 0 is the unpowered circuit, as in the modulator bench.
vdd   vdd   0 pwl(0 0 2u 1.2)
vrefp vrefp 0 pwl(0 0 2u 0.9)
vrefn vrefn 0 0
vcm   vcm   0 pwl(0 0 2u 0.45)
iref  vdd   iref pwl(0 0 2u 200n)

* ------------------------------------------------------------------------------
* Input tone and noise
* ------------------------------------------------------------------------------

* bin 11 of 8192 at Fs = 4 MHz, -6.02 dBFS. The noise sources in series
* with each input (vnoise_p, vnoise_n) are in stimulus.spice.
vtone_p tone_p vcm sin(0 0.225 5.37109375k 0 0 0)
vtone_n tone_n vcm sin(0 0.225 5.37109375k 0 0 180)

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

xdut inp inn dp1 dp2 dp3 dp4 dp5 dp6 dn1 dn2 dn3 dn4 dn5 dn6
+ outp outn vcm iref vrefp vrefn vdd 0 timing_integrator

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(outp) v(outn) v($vbn_probe) v($vbp_probe) v($vgp_probe) v($vgn_probe) i(vdd) i(vrefp)
let stop_time = offset + clocks * 250n
let settle_time = stop_time / 2
echo "max_step $&max_step offset $&offset"

* Without a maximum step the longest step is a fiftieth of the run, far above
* a clock, so the step is set by the truncation error and the breakpoints.
if max_step > 0
    tran 6.25n $&stop_time 0 $&max_step
else
    set nostepsizelimit
    tran 6.25n $&stop_time
end
rusage all

let output = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran supply_ua  avg i(vdd)   from=$&settle_time to=$&stop_time
meas tran vrefp_ua   avg i(vrefp) from=$&settle_time to=$&stop_time
meas tran diff_max   max output   from=$&settle_time to=$&stop_time
meas tran diff_min   min output   from=$&settle_time to=$&stop_time
meas tran common_max max common   from=$&settle_time to=$&stop_time
meas tran common_min min common   from=$&settle_time to=$&stop_time
meas tran vbn_mean   avg v($vbn_probe) from=$&settle_time to=$&stop_time
meas tran vbp_mean   avg v($vbp_probe) from=$&settle_time to=$&stop_time
let final_time = time[length(time) - 1]
echo "final_time $&final_time stop_time $&stop_time"
set wr_singlescale
set wr_vecnames
wrdata waves.txt output common v($vbn_probe) v($vbp_probe)
.endc
.end
