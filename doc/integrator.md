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
| inp, inn | input | signal input, through R1 |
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
5e9106f.

| Instance | Cell | Orientation | x | y |
|---|---|---|---|---|
| xcap1 | mim_cap1 | upside down, ports on top | 0 to 302.96 | 0 to 110.11 |
| xota | ota | turned 90 deg counter-clockwise, pins at the bottom | 0 to 265.08 | 120.11 to 274.61 |
| xres | res_dac | as drawn, virtual-ground ends at the bottom | 268.08 to 314.33 | 120.11 to 221.36 |
| xdrv_n1 to xdrv_n6 | dac_n | as drawn, one column for each tap | 268.08 to 314.73 | 237.36 to 247.61 |
| xdrv_p1 to xdrv_p6 | dac_p | as drawn, above the NMOS of the same tap | 268.08 to 315.16 | 249.61 to 278.29 |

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
`signoff extract signoff/integrator.toml integrator` at commit 2dbd0ae.

| Quantity | Value |
|---|---|
| Size | 319.16 um x 293.99 um |
| Area | 93,830 um2, against the limit of 100,000 um2 |
| Transistor instances | 77 (53 in the OTA, 24 drivers), against the cap of 90 |
| Kit resistor devices | 32 (26 in res_dac, 6 in res_sense), against the cap of 32 |
| MiM tiles | 120 (60 of cap1, 4 of the OTA's capacitor, 56 dummies) |
| Wiring capacitors | 724, 6.31 pF in all |

The area meets the row with 6 % to spare, far above the plan's 70,000 um2
because the OTA takes 40,954 um2 (doc/ota.md section 9).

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
cross it. cmfb_pm_deg breaks it between the CMFB output and the p-wells, with
the cap1 path closed. No margin is printed when the copy's operating point
differs from the cell's by more than 1 mV. A 5 ns current pulse into both
outputs then kicks the output common mode by 50 mV. Table 5.1 gives the
figures of the extracted integrator from
`signoff sim signoff/integrator.toml cm_loop` at commit 4eb0224.

| Corner | cm_pm_deg | cmfb_pm_deg | cmfb_fc_khz | kick_settle_us | vocm_error_mv | vbn_max_v | vbp_min_v |
|---|---|---|---|---|---|---|---|
| tt | 73.8 | 33.0 | 49.9 | 0.44 | 0.22 | 0.248 | 0.966 |
| ss_rchigh | 103.4 | 45.1 | 42.2 | 0.29 | 6.12 | 0.291 | 0.924 |
| ff_rclow | 61.2 | 29.2 | 57.2 | 0.97 | -2.27 | 0.201 | 1.011 |
| ss_rclow | 85.0 | 44.2 | 51.4 | 1.22 | 6.33 | 0.291 | 0.924 |
| ff_rchigh | 71.5 | 28.1 | 47.0 | 0.25 | -2.37 | 0.201 | 1.011 |

The loop through cap1 is negative at every corner (finding R1), with at least
61 deg of margin, and every bound of doc/benches.md section 2 holds. The
CMFB loop alone keeps only 28 deg to 45 deg. It has a dominant pole at vbn,
where the p-wells of every OTA NMOS hang, and 20 dB to 36 dB of gain at low
frequency, while the output node carries cap1, the load and the sense chain
with a second pole near 50 kHz, just below the crossover. The kick and the
start-up both ring at about 64 kHz with a damping near 0.27, and the output
common-mode impedance peaks 22 dB above its low-frequency value there. The
ringing stays within the 5 mV band, because the fast path through cap1 takes
up most of the kick. Halving the CMFB tail current was tried on a copy of
commit 01a36aa with the instance entry ota_cmfb_tail:mirror:pfet_first:8/1:1
(`signoff sim signoff/integrator.toml cm_loop --schematic`). It moved the
margin only from 26 deg to 30 deg at ff_rclow and 31 deg to 36 deg at tt,
while the output common-mode error at ss grew to 12.6 mV, so it was not kept. The margin is a listed miss (test integrator_cmfb_margin) and is
printed as the stretch row cmfb_pm without a goal.

## 6. Start-up

The bench benches/startup/startup.sp ramps vdd from 0 V to 1.2 V over 10 us
with vrefp and vcm following at 0.75 and 0.375 of vdd, while taps 1 to 3
toggle against taps 4 to 6 every clock of 250 ns. The run holds 400 clocks.
vocm_error_mv is the mean of the last 16 clocks, vbn_max_v the peak over the
run and vbp_min_v the lowest value after the ramp. Table 6.1 gives the
extracted figures from `signoff sim signoff/integrator.toml startup` at commit
4eb0224.

| Corner | vocm_error_mv | vbn_max_v | vbp_min_v | greatest vdd - vbp, V | startup_settle_us |
|---|---|---|---|---|---|
| tt | 0.49 | 0.346 | 0.882 | 0.389 | 36.9 |
| ss_rchigh | 6.91 | 0.360 | 0.857 | 0.400 | 28.8 |
| ff_rclow | -2.20 | 0.333 | 0.912 | 0.377 | 42.8 |
| ss_rclow | 7.14 | 0.360 | 0.857 | 0.401 | 26.1 |
| ff_rchigh | -2.28 | 0.333 | 0.912 | 0.376 | 49.6 |

Every bound holds. The forward bias of the PMOS n-wells during the ramp reaches
0.4007 V at ss_rclow, 0.7 mV above the 0.40 V that the clamp is drawn for, and
is not gated because the bound is set on vbp after the ramp.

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
signoff/integrator.toml` at commit 964aa3e.

| Fault | Patch | Expected failure | Result |
|---|---|---|---|
| cap1_halved_fu_goal | tests/faults/cap1_halved.patch, 16 tiles on each side in place of 30 | fu_khz above 300 kHz | caught: 294.8 kHz to 503.5 kHz over the five corners |

signoff takes no fault on a goal, so the entry runs checks/fu_window.sh, which
runs the integ bench at the five corners and applies the window of the goals
with checks/figure_window.sh (cases in tests/test_integrator.sh). The SNDR
entry of the same patch comes with the modulator bench.

## 10. Open points

The current row and the SNDR rows wait for the modulator bench. The CMFB
margin (section 5) and the run time of the extracted netlist (section 8) are
open. The noise of the integrator, the static noise case and the crossings are
not yet run.
