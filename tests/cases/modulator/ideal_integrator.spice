* ------------------------------------------------------------------------------
* ideal_integrator.spice : behavioural first integrator for the loop check
* ------------------------------------------------------------------------------
* A test netlist in place of the integrator, with its ports, never a block.
* The state x integrates (inp - inn) less the mean tap level, in full scales
* of 0.9 V, at c1 Fs from R1 = 49.10 kOhm and cap1 = 15.27 pF, and the outputs
* carry it negated around vcm. Each tap counts (dp - dn) / vdd, +-1 between edges.

.subckt integrator inp inn dp1 dp2 dp3 dp4 dp5 dp6 dn1 dn2 dn3 dn4 dn5 dn6
+ outp outn vcm iref vrefp vrefn vdd vss
.param rate = {1 / (49.10k * 15.27p)}
.param scale = 0.9

* tap levels
btap dac 0 v = (v(vrefp) - v(vrefn)) / scale / 6 *
+ ( (v(dp1) - v(dn1)) + (v(dp2) - v(dn2)) + (v(dp3) - v(dn3))
+ + (v(dp4) - v(dn4)) + (v(dp5) - v(dn5)) + (v(dp6) - v(dn6)) ) / max(v(vdd), 0.1)

* state and outputs
bstate 0 x i = rate * ((v(inp) - v(inn)) / scale - v(dac))
cstate x 0 1
rstate x 0 1t
bout_p outp 0 v = v(vcm) - v(x) * scale / 2
bout_n outn 0 v = v(vcm) + v(x) * scale / 2

* supply and reference loads of the real block, none here, and the OTA's
* well-bias nets at 0.2 V of forward bias, under the names of the extracted
* netlist
rvdd  vdd  vss 1g
riref iref vss 1g
bvbn  xota_vbn vss v = 0.2
bvbp  xota_vbp vss v = v(vdd) - 0.2
.ends integrator
