* Integrator start-up from a supply ramp with the DAC running
* ------------------------------------------------------------------------------
* startup.sp : supply ramp, output common mode and well bias
* ------------------------------------------------------------------------------

.param clock = 250n
.param ramp  = {40 * clock}
.csparam clock = {clock}
.csparam ramp  = {ramp}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* vcm and vrefp follow the supply, as from a divider on vdd, so that the DAC
* common mode, vrefp / 2, equals vcm throughout the ramp.
vdd   vdd   0 pwl(0 0 {ramp} {vdd})
bcm   vcm   0 v = 0.375 * v(vdd)
brefp vrefp 0 v = 0.75 * v(vdd)
vrefn vrefn 0 0
iref  vdd   iref 200n

* ------------------------------------------------------------------------------
* Tap bits
* ------------------------------------------------------------------------------
* Taps 1 to 3 toggle against taps 4 to 6 every clock. The high level follows
* vdd.
vphase phase 0 pulse(0 1 {clock / 2} 2n 2n {clock - 2n} {2 * clock})
bbit   bit   0 v = v(vdd) * v(phase)
bbitb  bitb  0 v = v(vdd) * (1 - v(phase))

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xdut vcm vcm bit bit bit bitb bitb bitb bitb bitb bitb bit bit bit outp outn
+    vcm iref vrefp vrefn vdd 0 integrator

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1

* Run length in clocks
setplot const
let tstop = 400 * clock
let window = 16 * clock
let settled = tstop - window
let band = 5m

tran $&clock $&tstop
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_final_v avg vocm from=$&settled to=$&tstop
meas tran vcm_final_v avg v(vcm) from=$&settled to=$&tstop
let vocm_error_mv = 1000 * (vocm_final_v - vcm_final_v)

* vbn over the whole run; vbp from the end of the ramp, since before it vbp
* follows the rising supply. The forward bias of the n-wells, vdd - vbp, is
* taken over the whole run.
meas tran vbn_max_v max v(xdut.xota.vbn)
meas tran vbp_min_v min v(xdut.xota.vbp) from=$&ramp to=$&tstop
let fbb_p = v(vdd) - v(xdut.xota.vbp)
meas tran fbb_p_max_v max fbb_p

* Forward bias of the p-wells, vbn against the NMOS sources on vss, over the
* whole run
let fbb_n = v(xdut.xota.vbn)
meas tran fbb_n_max_v max fbb_n

* Settling, counted from the start of the ramp
let error = abs(vocm - vocm_final_v)
meas tran settled_s when error=$&band cross=last
print vocm_error_mv
if settled_s < settled
  let startup_settle_us = settled_s * 1e6
  print startup_settle_us
else
  echo "startup: the output common mode is not within 5 mV before the final window"
end
.endc
.end
