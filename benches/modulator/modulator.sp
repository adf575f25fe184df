* Modulator loop around the first integrator
* ------------------------------------------------------------------------------
* modulator.sp : modulator bench of the first integrator
* ------------------------------------------------------------------------------
* run.sh puts the corner header, the netlist, loop_constants.inc and run.inc
* (the source vnoise on net noise, the lengths hold, discard and points in
* clocks, the tone's bin of the record and its amplitude tone_v, the source
* vover of the overload form, and max_step, zero for ngspice's own step
* control) in front of this deck, in place of its title line. Every
* element below except the integrator is an ideal element of the bench.

.param clock     = 250n
.param fullscale = 0.9
.param tone_hz   = {tone_bin / (points * clock)}
.param release   = {hold * clock - clock / 4}
.param edge      = 1n
.param rkit_ref  = 294.6k
.param ckit_ref  = {15.27p / 30}
.csparam clock     = {clock}
.csparam fullscale = {fullscale}
.csparam hold      = {hold}
.csparam discard   = {discard}
.csparam points    = {points}
.csparam rkit_ref  = {rkit_ref}
.csparam ckit_ref  = {ckit_ref}
.csparam max_step  = {max_step}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* Every supply and reference ramps from zero over 2 us, so the operating
* point at t = 0 is the unpowered circuit.
vdd   vdd   0 pwl(0 0 2u {vdd})
vrefp vrefp 0 pwl(0 0 2u 0.9)
vrefn vrefn 0 0
vcm   vcm   0 pwl(0 0 2u 0.45)
iref  vdd   iref pwl(0 0 2u 200n)

* ------------------------------------------------------------------------------
* Passives of the kit at the run's corner
* ------------------------------------------------------------------------------
* A tap unit and a MiM tile like those of the integrator, outside it. The
* second and third integrators would be built from the same parts, so their
* gains take the ratio of the design RC to this RC (node krc, set by the
* control section before the transient).
vunit unit_a 0 dc 0.45
xunit unit_a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=93.41
vtile tile_a 0 dc 0.45 ac 1
xtile tile_a 0 sky130_fd_pr__cap_mim_m3_1 w=15.805 l=15.805
vkrc  krc   0 dc 1

* ------------------------------------------------------------------------------
* Clock, hold and release
* ------------------------------------------------------------------------------
* clock.txt (written by run.sh) holds rising edges at n T. The loop is
* released a quarter clock before edge hold, and until then the first tap
* toggles and the later taps follow it. A release on a noise step at
* mid-clock stops the transient of the schematic with a 6.25 ns maximum step
* (timestep too small).
*
* Digital events put no time point of their own, and a bridge reads its
* input at the last time point. vsample therefore sets breakpoints 1 ns
* before each edge, where the comparator reads y, and at the start and end of
* the tap ramps, 1 ns and 2 ns after the edge. Its fall ends where the next
* rise starts, so it adds no breakpoint of its own.
vsample sample 0 pulse(0 1 {clock - edge} {2 * edge} {clock - 3 * edge} {edge} {clock})
rsample sample 0 1k
aclock [clk] clock_file
.model clock_file d_source(input_file="clock.txt")
vrun   run_a 0 pwl(0 0 {release} 0 {release + edge} 1)
arun   [run_a] [run] adc_run
.model adc_run adc_bridge(in_low=0.5 in_high=0.5)

* ------------------------------------------------------------------------------
* Input tone and noise, from the release
* ------------------------------------------------------------------------------
vtone tone 0 sin(0 {tone_v} {tone_hz} {release} 0 0)
* In the overload form vover steps the input from the tone to a DC level of
* 0 dBFS and back; it is zero in the other forms.
bin_p inp  0 v = v(vcm) + v(run_a) * (v(tone) * (1 - v(over)) + fullscale * v(over) + v(noise)) / 2
bin_n inn  0 v = v(vcm) - v(run_a) * (v(tone) * (1 - v(over)) + fullscale * v(over) + v(noise)) / 2

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xdut inp inn dp1 dp2 dp3 dp4 dp5 dp6 dn1 dn2 dn3 dn4 dn5 dn6 outp outn
+    vcm iref vrefp vrefn vdd 0 integrator

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

* ------------------------------------------------------------------------------
* Second and third integrators, clamped at the swing limit
* ------------------------------------------------------------------------------
* The first state is the integrator's differential output in full scales,
* negated, because the integrator inverts. x2 and x3 are 1 F capacitors fed
* by the scaled current, and a conductance of 10 GS beyond the swing limit
* holds each there with no wind-up (0.05 % over the limit at full rate).
* This costs a third of the iterations of the XSPICE integrator model.
bx1  x1  0 v = -(v(outp) - v(outn)) / fullscale
bx2  0   x2 i = v(run_a) * fs_hz * v(krc) * (c2_loop * v(x1) - g_loop * v(x3))
bx3  0   x3 i = v(run_a) * fs_hz * v(krc) * c3_loop * v(x2)
cx2  x2  0 1
rx2  x2  0 1e15
cx3  x3  0 1
rx3  x3  0 1e15
bl2  x2  0 i = 1e10 * (max(v(x2) - swing_loop, 0) + min(v(x2) + swing_loop, 0))
bl3  x3  0 i = 1e10 * (max(v(x3) - swing_loop, 0) + min(v(x3) + swing_loop, 0))

* ------------------------------------------------------------------------------
* Summer with the compensation path, and the comparator
* ------------------------------------------------------------------------------
* s1 to s5 are the register outputs as +-1, so at a rising edge they still
* hold the decisions of the five clocks before it.
bsum y 0 v = a1_loop * v(x1) + a2_loop * v(x2) + a3_loop * v(x3)
+          - cc1_loop * v(s1) - cc2_loop * v(s2) - cc3_loop * v(s3)
+          - cc4_loop * v(s4) - cc5_loop * v(s5)
acmp [y] [decision] adc_sign
.model adc_sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* ------------------------------------------------------------------------------
* FIR register chain
* ------------------------------------------------------------------------------
* While held, the first register takes its own complement, so the six taps
* alternate and the DAC stays balanced.
ainv  b1 b1_bar inverter
aheld run held inverter
aloop [decision run] from_loop and2
atog  [b1_bar held] from_toggle and2
anext [from_loop from_toggle] next or2
ar1   next clk null null b1 nb1 register
ar2   b1   clk null null b2 nb2 register
ar3   b2   clk null null b3 nb3 register
ar4   b3   clk null null b4 nb4 register
ar5   b4   clk null null b5 nb5 register
ar6   b5   clk null null b6 nb6 register
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
* The register's output delay adds to its clock delay, so the taps start
* their ramps at 1 ns, on vsample's breakpoint.
.model register d_dff(clk_delay={edge - 1p} set_delay={edge} reset_delay={edge} ic=0 rise_delay=1p fall_delay=1p)

* ------------------------------------------------------------------------------
* Tap drive and the register as +-1
* ------------------------------------------------------------------------------
abits [b1 b2 b3 b4 b5 b6 nb1 nb2 nb3 nb4 nb5 nb6]
+     [q1 q2 q3 q4 q5 q6 nq1 nq2 nq3 nq4 nq5 nq6] dac_unit
.model dac_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
bdp1 dp1 0 v = v(vdd) * v(q1)
bdp2 dp2 0 v = v(vdd) * v(q2)
bdp3 dp3 0 v = v(vdd) * v(q3)
bdp4 dp4 0 v = v(vdd) * v(q4)
bdp5 dp5 0 v = v(vdd) * v(q5)
bdp6 dp6 0 v = v(vdd) * v(q6)
bdn1 dn1 0 v = v(vdd) * v(nq1)
bdn2 dn2 0 v = v(vdd) * v(nq2)
bdn3 dn3 0 v = v(vdd) * v(nq3)
bdn4 dn4 0 v = v(vdd) * v(nq4)
bdn5 dn5 0 v = v(vdd) * v(nq5)
bdn6 dn6 0 v = v(vdd) * v(nq6)
bs1  s1  0 v = 2 * v(q1) - 1
bs2  s2  0 v = 2 * v(q2) - 1
bs3  s3  0 v = 2 * v(q3) - 1
bs4  s4  0 v = 2 * v(q4) - 1
bs5  s5  0 v = 2 * v(q5) - 1

.options klu

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1

* kit passives at the unpowered operating point; the tile's reactance at
* 1 MHz gives its capacitance
op
let r_unit_kohm = -0.45 / i(vunit) / 1e3
ac lin 1 1meg 1meg
let c_tile_ff = abs(imag(i(vtile))) / (2 * pi * 1e6) * 1e15
let r_unit_kohm = op1.r_unit_kohm
let k_rc = rkit_ref * ckit_ref / (r_unit_kohm * 1e3 * c_tile_ff * 1e-15)
print r_unit_kohm c_tile_ff k_rc
alter vkrc dc = $&k_rc

* Transient from the unpowered start, kept from a quarter clock after the
* first kept edge, once the registers have settled, and a quarter clock from
* the noise steps at mid-clock
save x1 x2 x3 q1 noise tone over i(vdd) i(vrefp) $vbn_probe $vbp_probe
setplot const
let first = (hold + discard) * clock + clock / 4
let last = first + (points - 1) * clock
if max_step > 0
    tran $&clock $&last $&first $&max_step
else
    set nostepsizelimit
    tran $&clock $&last $&first
end
rusage traniter tranpoints

* peak states, currents and the well biases over the kept record
meas tran x1_max max x1 from=$&first to=$&last
meas tran x1_min min x1 from=$&first to=$&last
meas tran x2_max max x2 from=$&first to=$&last
meas tran x2_min min x2 from=$&first to=$&last
meas tran x3_max max x3 from=$&first to=$&last
meas tran x3_min min x3 from=$&first to=$&last
meas tran vdd_a avg i(vdd) from=$&first to=$&last
meas tran vrefp_a avg i(vrefp) from=$&first to=$&last
meas tran vbn_lo min v($vbn_probe) from=$&first to=$&last
meas tran vbn_hi max v($vbn_probe) from=$&first to=$&last
meas tran vbp_lo min v($vbp_probe) from=$&first to=$&last
meas tran vbp_hi max v($vbp_probe) from=$&first to=$&last
let x1_peak = max(abs(x1_max), abs(x1_min))
let x2_peak = max(abs(x2_max), abs(x2_min))
let x3_peak = max(abs(x3_max), abs(x3_min))
print x1_peak x2_peak x3_peak

* bits and noise draws at the record instants, and the first state with the
* input in full scales
linearize q1 noise x1 tone over
let bit = 2 * v(q1) - 1
let drawn = v(noise)
let state = v(x1)
let input = v(tone) * (1 - v(over)) / fullscale + v(over)
set wr_singlescale
wrdata bits.txt bit drawn
wrdata states.txt bit state input
.endc
.end
