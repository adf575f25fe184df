# First integrator: assembly

## 1. Circuit

The first integrator is an active-RC stage around the OTA of doc/ota.md. Each
side has the input resistor R1 (six tap units of 294.6 kOhm in parallel,
49.10 kOhm), the capacitor cap1 (30 MiM tiles, 15.27 pF by design) from the
virtual ground to the output, and six DAC taps of one unit each from a driver
to the virtual ground. The virtual grounds vgp and vgn are the OTA inputs. The
top plates of cap1 sit on the virtual grounds, so that the bottom plates with
their larger parasitic capacitance hang on the low-impedance outputs.

Each tap is driven by an inverter between vrefp and vrefn. The inverter of tap
k on the p side is device a of the instances xdrv_nk and xdrv_pk, and device b
drives tap k of the n side, so that the two sides of one tap share a matched
pair. The NMOS sits on the substrate in its own p+ ring, and the PMOS in an
n-well on vrefp. Both are 0.15 um long (2 um and 20 um wide), drawn by the pair
tiler from the short finger leaves. The schematic is
blocks/integrator/integrator.spice, and `make blocks` joins it with the OTA and
the tiler subcircuits into build/blocks/integrator.spice.

The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | signal input through R1, common mode at vcm |
| dp1 to dp6 | input | FIR tap bits of the p side, 0 V or 1.2 V |
| dn1 to dn6 | input | FIR tap bits of the n side, the complements of dp1 to dp6 |
| outp, outn | output | integrator outputs |
| vcm | input | common-mode reference, 0.45 V |
| iref | input | 200 nA reference, sunk by the block |
| vrefp, vrefn | input | DAC reference, 0.90 V and 0 V |
| vdd, vss | supply | 1.2 V and ground |

## 2. Layout

The layout is written by blocks/integrator/integrator.tcl (`make blocks`,
build/blocks/integrator.mag) from the OTA layout and three tiler instances. It
reads the instances and nets from the schematic, so the wiring follows it.
Table 2.1 gives the placement, in um, from the run of `make blocks` at commit
5e9106f, with the OTA and the parts right of it from the run at commit
4d26670, where the bus of zc made the OTA 1.00 um longer along x.

| Instance | Cell | Orientation | x | y |
|---|---|---|---|---|
| xcap1 | mim_cap1 | upside down, ports on top | 0 to 302.96 | 0 to 110.11 |
| xota | ota | turned 90 deg counter-clockwise, pins at the bottom | 0 to 266.08 | 120.11 to 276.30 |
| xres | res_dac | as drawn, virtual-ground ends at the bottom | 269.08 to 315.33 | 120.11 to 221.36 |
| xdrv_n1 to xdrv_n6 | dac_n | as drawn, one column for each tap | 269.08 to 315.73 | 237.36 to 247.61 |
| xdrv_p1 to xdrv_p6 | dac_p | as drawn, above the NMOS of the same tap | 269.08 to 316.16 | 249.61 to 278.29 |

Three channels of metal4 tracks carry the nets between the blocks. The bottom
channel, between cap1 and the OTA, holds vgp, vgn, outp, outn, vcm, iref, vdd
and vss. The middle one, above the resistor array, joins each tap end with its
driver and carries inp and inn. The top one, above the drivers, carries the
tap bits, vrefp, vrefn and the drivers' vss, which a metal3 lane right of the
array takes down to the bottom channel. Every port of an instance reaches its
track on a metal3 stub. The ends of the resistor array first run out on
metal1 past the metal2 buses of R1 inside the array (2.45 um at the top,
0.70 um at the bottom). The pins are labelled on metal4: vss, vdd, iref, vcm,
outn and outp at the left end of the bottom channel, the others at the right
edge.

Two traps of the generator are worth noting. A via2 painted over a via1 in the
same cell is clipped by Magic and writes no cut, so a stub steps its via2
0.5 um along the lane. Via centres are snapped to the 5 nm grid, because the
centre of a port 0.215 um wide falls between grid points and a via drawn
there loses its cut the same way. Both were found by lvs, not by drc.

## 3. Size and device counts

Table 3.1 gives the size and the counts of the extracted netlist, from
`signoff run` (area) and benches/ota_sweep/instances.tcl on the netlist of
`signoff extract signoff/integrator.toml integrator` at commit 4d26670.

| Quantity | Value |
|---|---|
| Size | 320.16 um x 293.99 um |
| Area | 94,124 um2, against the limit of 100,000 um2 |
| Transistor instances | 77 (53 in the OTA, 24 drivers), against the cap of 90 |
| Kit resistor devices | 32 (26 in res_dac, 6 in res_sense), against the cap of 32 |
| MiM tiles | 120 (60 of cap1, 4 of the OTA's capacitor, 14 of cz, 42 dummies) |
| Wiring capacitors | 750, 6.44 pF in all |

The area meets the row with 5.9 % to spare, far above the plan's 70,000 um2
because the OTA takes 41,560 um2 (doc/ota.md section 9). The CMFB zero of
section 5 added 294 um2, the 1.00 um of the bus of zc across the height.

## 4. Checks

The cell integrator passes drc (the kit's KLayout deck and Magic's full
rules), lvs with sizes and pex in `signoff run`. The own ring rule passes on it
(77 devices listed and placed) with
`bash checks/rings.sh --dir build/blocks --netlist build/blocks/integrator.spice integrator`,
and the centroid test of the R1 units of the two sides (nets inp and inn)
gives a difference of 0.000 nm. Both are cases of tests/test_integrator.sh.

## 5. Common-mode loop

The bench benches/cm_loop/cm_loop.sp holds the integrator with both inputs on
vcm, the tap bits static and balanced (dp1 to dp3 high), and 6 pF in parallel
with 200 kOhm from each output to vcm. The common-mode loop closes inside the
cell, so the deck carries a copy of the integrator built from the same
subcircuits, with two Tian probes driven equally on both sides. cm_pm_deg
breaks the loop at the outputs, where both the path through cap1 and the CMFB
cross it. cmfb_pm_deg breaks it between the CMFB output (the pair, the mirror,
the clamp and the zero network rz, cz) and the p-wells, with the cap1 path
closed. No margin is printed when the copy's operating point differs from the
cell's by more than 1 mV. A 5 ns current pulse into both outputs then kicks
the output common mode by 50 mV.

The path through cap1 takes the kick back within about a microsecond, and the
CMFB then swings the output common mode below its final value and back.
cmfb_damping is taken from that undershoot u and the overshoot o after it,
which lie half a period apart, as zeta = ln r / sqrt(pi^2 + ln^2 r) with
r = u / o. An overshoot below 5 uV is taken at 5 uV, which makes the figure a
lower bound and says so. Without an undershoot above 5 uV no figure is
printed, and the goal fails. The lines are tested on given waveforms in
tests/test_integrator.sh (cases damping_*), and the figure moved by 0.3 % with
reltol=1e-4 at ff_rclow.

### 5.1 Poles of the CMFB loop

The loop gain at the p-wells is the product of the CMFB amplifier and the
transfer from the wells to the output common mode. The amplifier is a PMOS
pair with a mirror load, so its gain is A0 = gm / g, where gm is the
transconductance of one side of the pair and g the conductance at vbn, most
of it the vbn clamp (its gm, gds and gmbs, since gate, drain and body sit on
vbn). The capacitance at vbn is that of the p-wells, Cw, mostly the
gate-to-body and source-to-body capacitance of the OTA NMOS in weak
inversion, so the first pole is p1 = g / (2 pi Cw).

The wells drive the output common mode directly through the body
transconductance of the second-stage and feedforward NMOS, and the other way
through the first stage, whose common-mode node falls and raises the outputs
through the second stage. The net current is Gw = gm2 (sum gmb1 / g1) -
(gmb2 + gmbff) per side, with g1 the common-mode conductance of the first
stage (the diode-connected and cross-coupled inverters). The output common
mode sees the 200 kOhm load in parallel with the output conductance, Rcm, and
a capacitance of CL + cap1 (1 + |gmcm| Rvg), because the common-mode loop
through cap1 multiplies cap1 by the gain from the virtual grounds, whose
resistance Rvg is R1 in parallel with the six taps (24.55 kOhm). So
H0 = Gw Rcm and the second pole is p2 = 1 / (2 pi Rcm Ceff).

Table 5.1 gives the hand estimate from the operating point of the schematic
at tt (gm, gds, gmbs and the terminal capacitances printed by ngspice) beside
the simulated figures of the schematic before the repair, at commit 218ee4d.
The simulated figures come from `signoff sim signoff/integrator.toml cm_loop
--schematic` and from a copy of its deck that prints the loop gain, and the
transfer from the wells to the output common mode with the CMFB held at its
operating point, from 1 Hz to 100 MHz.

| Quantity | Hand, tt | Simulated, tt |
|---|---|---|
| gm of one side of the CMFB pair | 1.137 uS | |
| g at vbn (clamp 98.1 nS, mirror 10.5 nS, pair 6.7 nS) | 115.3 nS | |
| A0 = gm / g | 9.86 (19.9 dB) | 19.74 dB |
| Gw per side (gm2 137.8 uS, sum gmb1 28.3 uS, g1 88.3 uS, gmb2 + gmbff 67.0 uS) | -22.8 uS | |
| Rcm (200 kOhm and 3.02 uS of output conductance) | 124.6 kOhm | |
| H0 = Gw Rcm | 2.84 (9.1 dB) | 2.54 (8.1 dB) |
| T0 = A0 H0 | 28.0 (28.9 dB) | 28.7 dB |
| Cw | 1.57 pF | 2.26 pF, from the current into the driven wells |
| p1 | 11.7 kHz | 8.3 kHz, from the phase of the loop gain less that of p2 |
| Ceff (CL 6 pF, cap1 15.27 pF, gmcm -133 uS) | 71.1 pF | |
| p2 | 18.0 kHz | 18.3 kHz, where the wells-to-output transfer lags 45 deg |
| crossover, two poles | 75.2 kHz | 63.3 kHz |
| phase margin, two poles | 22.3 deg | 31.0 deg |
| damping, two poles: (p1 + p2) / (2 sqrt(p1 p2 (1 + T0))) | 0.19 | 0.27 from the kick (cmfb_damping) |

The two poles lie within a factor of 2.2 of each other and the loop gain is
about 28, so the loop crosses over well above both and keeps little phase.
The hand figures follow the simulation within 40 %. The hand damping is 30 %
low because the transfer from the wells to the outputs turns back towards a
zero near 100 kHz (the wells also reach the outputs through the drain
junctions and the overlap of the output devices), which the two-pole model
leaves out. The sense node adds no pole near the crossover: 250 kOhm with the
158 fF of the pair's gates puts it near 4 MHz, so a capacitor across the
sense resistors only removes a pole far above the crossover and cannot lead
near p2.

### 5.2 Choice of the repair

The repair must take the crossover well below p2 or put a zero near it,
without changing the DC gain of the loop, which sets the output common-mode
error. The candidates were tried on the schematic at the five corners with
ideal elements in a copy of the deck and then with kit devices. Table 5.2
lists the least and greatest cmfb_pm_deg.

| Candidate | cmfb_pm_deg, five corners |
|---|---|
| none (commit 218ee4d) | 26.0 to 45.6 |
| CMFB tail halved, entry ota_cmfb_tail:mirror:pfet_first:8/1:1 (commit 01a36aa) | 30 at ff_rclow, 36 at tt, output common-mode error 12.6 mV at ss |
| 3.5 pF on vbn | 29.7 to 43.5 |
| 7 pF on vbn | 33.7 to 47.1 |
| 7 pF on vbn, CMFB tail and vbn clamp halved | 41.2 to 54.0 |
| 1.26 MOhm and 7 pF in series from vbn to vss | 66.3 to 76.4 |
| 0.5 MOhm and 7.1 pF in series from vbn to vss | 56.5 to 71.0 |
| two NMOS of 0.5/20 um with their gates on vdd, and 2 x 400 um2 of NMOS gate to vdd | 58.3 to 74.8 |
| two sense segments and 14 MiM tiles in series from vbn to vss (the repair) | 58.0 to 70.1 |

Capacitance alone moves the crossover from 63 kHz to 29 kHz with 7 pF, but
above p2 the loop falls at 40 dB per decade, so the margin grows slowly. About
ten times the well capacitance would be needed for 60 deg, and the CMFB would
then slew vbn at 100 nA into 22 pF at start-up. A lower transconductance needs
a lower tail current and a weaker clamp together, or the output common-mode
error grows, as the halved tail showed. A zero near p2 keeps both the DC gain
and the slew of the wells. The NMOS resistor of 40 um of channel does not fit
the stacks of the OTA, whose instances are at most 22 um wide, and a gate
capacitor to vdd is dragged up by the supply ramp, which made the start-up
settle in 56 us to 70 us against 27 us to 43 us with an ideal capacitor to
vss.

The repair therefore uses parts that the OTA already holds. rz is the two end
segments of the sense array, which were dummies, joined in series by the
resistor-array tiler (ends series, doc/tilers.md section 4), 500 kOhm from
vbn to the net zc. cz is the ring of 14 MiM tiles around the first-stage
capacitor, which was a dummy ring, made a capacitor by the MiM-array tiler
(ring kind capacitor, doc/tilers.md section 5), 7.13 pF from zc to vss. Both
keep the geometry around the matched devices. The kit resistor count stays at
32 and the transistor count at 77. The zero sits at 1 / (2 pi rz cz) =
44.7 kHz, above p2 by a factor of 2.5, because the end segments give no more
resistance, and the loop still gains 20 deg to 31 deg of margin after
extraction.

With rz and cz the hand model becomes
T = T0 (1 + s/z) / ((1 + s/p1') (1 + s/p2) (1 + s/p3)), with
p1' = g / (2 pi (Cw + cz)) = 2.11 kHz, z = 44.7 kHz and
p3 = 1 / (2 pi rz (Cw cz / (Cw + cz))) = 247 kHz. Table 5.3 compares it with
the schematic at tt, from `signoff sim signoff/integrator.toml cm_loop
--schematic` at commit 4d26670. The damping of the hand model is that of the
complex pair of closed-loop poles.

| Quantity | Hand, tt | Simulated, tt |
|---|---|---|
| crossover | 34.2 kHz | 31.0 kHz |
| phase margin | 60.8 deg | 61.9 deg |
| damping | 0.62 | 0.60 (cmfb_damping) |

### 5.3 Extracted figures

Table 5.4 gives the figures of the extracted integrator from `signoff run
signoff/integrator.toml` at commit 4d26670.

| Corner | cm_pm_deg | cmfb_pm_deg | cmfb_fc_khz | cmfb_damping | kick_settle_us | vocm_error_mv | vbn_max_v | vbp_min_v |
|---|---|---|---|---|---|---|---|---|
| tt | 111.6 | 59.6 | 27.8 | 0.570 | 0.48 | 0.21 | 0.248 | 0.966 |
| ss_rchigh | 133.2 | 67.4 | 23.2 | 0.688 | 0.29 | 6.14 | 0.290 | 0.924 |
| ff_rclow | 98.2 | 56.3 | 31.9 | 0.544 | 1.14 | -2.31 | 0.201 | 1.011 |
| ss_rclow | 107.2 | 64.1 | 29.5 | 0.585 | 1.42 | 6.32 | 0.291 | 0.924 |
| ff_rchigh | 125.5 | 59.4 | 25.3 | 0.619 | 0.24 | -2.30 | 0.201 | 1.011 |

Before the repair the extracted integrator kept 28.1 deg to 45.1 deg, and the
kick and the start-up rang at about 64 kHz with a damping near 0.27 (commit
4eb0224). The CMFB loop now keeps 56.3 deg to 67.4 deg and a damping of 0.544
to 0.688, against the goals of 45 deg and 0.5 on the stretch rows cmfb_pm and
cmfb_damping. The least margin and damping fall at ff_rclow, where the low
resistors and capacitors move the zero up to about 60 kHz. The loop through
cap1 keeps at least 98 deg. The output common-mode error and the well bounds
are as before, and the kick settles within 0.2 us of its time before. At ss_rchigh and ff_rchigh the
output break crosses unity a second time near 2 MHz with a large margin,
which cm_fc_khz reports because it keeps the crossing of least margin.

## 6. Start-up

The bench benches/startup/startup.sp ramps vdd from 0 V to 1.2 V over 10 us
with vrefp and vcm following at 0.75 and 0.375 of vdd, while taps 1 to 3
toggle against taps 4 to 6 every clock of 250 ns. The run holds 400 clocks.
vocm_error_mv is the mean of the last 16 clocks, vbn_max_v the peak over the
run and vbp_min_v the lowest value after the ramp. fbb_n_max_v and
fbb_p_max_v are the greatest forward bias of the p-wells (vbn against the
NMOS sources on vss) and of the n-wells (vdd - vbp) over the whole run,
ramp included. Table 6.1 gives the extracted figures from `signoff run
signoff/integrator.toml` at commit 4d26670.

| Corner | vocm_error_mv | vbn_max_v | vbp_min_v | fbb_n_max_v | fbb_p_max_v | startup_settle_us |
|---|---|---|---|---|---|---|
| tt | 0.40 | 0.255 | 0.883 | 0.255 | 0.388 | 45.4 |
| ss_rchigh | 6.84 | 0.299 | 0.857 | 0.299 | 0.400 | 58.6 |
| ff_rclow | -2.26 | 0.204 | 0.912 | 0.204 | 0.376 | 32.9 |
| ss_rclow | 7.08 | 0.297 | 0.857 | 0.297 | 0.4002 | 45.6 |
| ff_rchigh | -2.27 | 0.202 | 0.912 | 0.202 | 0.376 | 41.9 |

Every bound holds. The peak of vbn fell from 0.333 V to 0.360 V before the
repair to 0.202 V to 0.299 V, because the p-wells no longer ring up, and the
start-up settles in 33 us to 59 us, against 26 us to 50 us before (commit
4eb0224), while cz charges through rz.

The forward bias of the n-wells reaches 0.4002 V at ss_rclow for a moment
during the ramp, 0.2 mV above the 0.40 V that the vbp clamp is drawn for. It
is harmless. The PMOS of the OTA whose source or drain sits on vdd, with the
n-well on vbp, hold 387.6 um2 of junction and 5.76 um of junction edge away
from the gate in the extracted OTA (`signoff extract signoff/integrator.toml
ota` at commit 4d26670). With the kit's pfet_01v8 junction figures
(jss 2.15e-5 A/m2, jsws 8.04e-10 A/m, njs 1.363) these junctions carry 1.1 nA
at 0.4002 V and 27 C by hand, and the same devices in ngspice at ss give
0.76 nA. That is about 0.1 % of the 1 uA sink that holds vbp against the replica, far
below any current that could turn on the parasitic bipolar devices, so the
figure is printed and no goal holds it.

## 7. Transfer and distortion

The bench benches/integ/integ.sp measures the differential transfer from the
inputs to the outputs with the same load and static balanced bits. fu_khz is
the frequency of unit gain, phase_2mhz_deg the phase of the transfer at 2 MHz
(90 deg for an ideal integrator), cmrr_db and psrr_db the rejection at 1 kHz
referred to the input, and thd_db the distortion of harmonics 2 to 5 of a
1 kHz tone at 0.3 V differential peak, with a DC servo of the bench that
crosses unity near 0.1 Hz. Table 7.1 gives the extracted figures from
`signoff sim signoff/integrator.toml integ` at commit 4eb0224.

| Corner | fu_khz | phase_2mhz_deg | cmrr_db | psrr_db | thd_db |
|---|---|---|---|---|---|
| tt | 205.5 | 42.4 | 101.9 | 99.5 | -67.4 |
| ss_rchigh | 158.9 | 36.5 | 100.6 | 98.6 | -70.1 |
| ff_rclow | 273.7 | 47.3 | 103.4 | 100.3 | -64.6 |
| ss_rclow | 273.4 | 42.2 | 101.2 | 97.8 | -65.5 |
| ff_rchigh | 158.9 | 42.0 | 102.9 | 101.8 | -69.2 |

The unity-gain frequency is compared with 1 / (2 pi R1 cap1). With the
extracted cap1 of 15.41 pF (doc/tilers.md section 4) and R1 = 49.10 kOhm the
hand figure at tt is 210.4 kHz, 2.3 % above the simulated 205.5 kHz, which the
finite gain of the OTA and the wiring on the virtual grounds explain. At the
corners the passives move the hand figure by 1 / (1.15 x 1.134) and
1 / (0.85 x 0.885), to 161 kHz and 280 kHz, against the simulated 158.9 kHz
and 273.7 kHz. The goals on the stretch rows integ_fu_low and integ_fu_high
hold the unity-gain frequency between 150 kHz and 300 kHz, the corner spread
with about 5 % of margin.

The phase at 2 MHz lies 43 deg to 54 deg below the ideal 90 deg, far more than
the 17 deg the plan estimated for the hand-over view, because near 2 MHz the
OTA drives cap1 and the input capacitance of its feedforward stage besides the
load. The rejection figures of a matched layout are large, because only the
residue of the extraction separates the two sides. Under mismatch they fall
(section 7.1). thd_db at tt closes finding R17 together with the terminal
order of the resistor units (make arrays).

### 7.1 Under mismatch

Table 7.2 gives the range over 10 mismatch samples of the extracted
integrator at tt, from `signoff sim signoff/integrator.toml integ --corner tt
--samples 10` at commit 964aa3e. These runs are not part of the sign-off.

| Figure | Least | Greatest |
|---|---|---|
| fu_khz | 204.6 | 206.6 |
| cmrr_db | 41.5 | 84.4 |
| psrr_db | 66.4 | 92.3 |
| thd_db | -63.8 | -45.1 |

Mismatch undoes the cancellation of even harmonics in the pseudo-differential
OTA, so the worst sample's distortion is set by the second harmonic. The
stretch row thd carries no limit.

## 8. Timed run

The 256-clock transient of the extracted integrator at tt, ss and ff, each
twice, is given in doc/sim_budget.md section 8.7. A clock takes 91 to 97
Newton iterations, as in the synthetic netlist, but an iteration costs about
twice as much, because the 724 wiring capacitors raise the fill-in of the
default sparse solver from 329 to 4,216 entries. A full run of 8,700 clocks
would take 13.1 to 15.4 minutes, which breaks the 8-minute bound. With
ngspice's KLU solver the same runs give 6.9 to 7.4 minutes, which meets the
bound but leaves no room for the 25 % spread of the machine. The modulator
bench must therefore run with KLU, and findings R3 and R13 stay open.

## 9. Faults

Table 9.1 lists the faults of the integrator, as judged by `signoff run
signoff/integrator.toml` at commit 964aa3e and again, with the same figures,
at commit 4d26670.

| Fault | Patch | Expected failure | Result |
|---|---|---|---|
| cap1_halved_fu_goal | tests/faults/cap1_halved.patch, 16 tiles on each side in place of 30 | fu_khz above 300 kHz | caught: 294.8 kHz to 503.5 kHz over the five corners |

signoff takes no fault on a goal, so the entry runs checks/fu_window.sh, which
runs the integ bench at the five corners and applies the window of the goals
with checks/figure_window.sh (cases in tests/test_integrator.sh). The SNDR
entry of the same patch comes with the modulator bench.

## 10. Open points

The current row and the SNDR rows wait for the modulator bench. The run time
of the extracted netlist (section 8) is open, and the timed runs were made
before the CMFB zero was added. The start-up now settles in up to 59 us
(section 6), which the held start of the modulator bench must cover. The
damping of the CMFB loop keeps 9 % over its goal at ff_rclow, where the zero
sits highest. The crossings of temperature and supply fail: the OTA rows miss
at six of the ten crossings, the current row at the five hot ones, and the
outputs latch at ff, 85 C, 1.26 V (doc/crossings.md). The noise of the integrator
(21.29 to 21.93 uVrms at five corners against the budget of 24.9 uVrms) and
the static noise case are given in doc/benches.md sections 3 and 4.
