# First integrator: OTA

## 1. Circuit

The OTA is an inverter-based pseudo-differential amplifier with feedforward
compensation and no Miller capacitor. Each side has a main inverter on the
input, a diode-connected and a cross-coupled inverter as first-stage load, a
second-stage inverter fed from the first stage of the opposite side, and a
feedforward inverter from the input to the output. Every NMOS of the core sits
in a p-well inside deep n-well on the net vbn, and every PMOS of the core in an
n-well on the net vbp. The NMOS of the bias and the CMFB (the reference mirror
and the CMFB load) sit in deep n-well too, with their p-well on vss. A floating capacitor of two MiM tiles each way between
the two first-stage nodes (xp, xn) sets the phase margin for the differential
signal and leaves the common mode untouched.

The bias is held by two loops on the wells. The replica loop sets vbp: two
PMOS fingers of the unit size, with their gate on vcm, their source on vdd and
their n-well on vbp, source current into vbp against a sink of five times the
200 nA reference. vbp settles where the replica carries 1 uA with the gate and
source voltages of the OTA inverters, so there is no sense drop at the source
(review finding R10). The common-mode feedback sets vbn: two 500 kOhm sense
resistors (the res_sense array) give the output common mode, a PMOS pair with
a 100 nA tail compares it with vcm, and its NMOS mirror load turns the
difference into a current of at most 100 nA into vbn. Raising vbn lowers the
output common mode because the common-mode transconductance is negative
(section 5). A series network from vbn to vss, rz = 500 kOhm (the two end
segments of the sense array) and cz = 7.13 pF (the ring tiles of the
first-stage capacitor array), puts a zero near the pole of the output common
mode, so that the CMFB loop keeps its phase margin (doc/integrator.md
section 5). It carries no DC current and leaves the operating point and the
differential path as they are.

Each well has a clamp that holds the forward bias near 0.40 V when a loop
pushes it at full current, as at start-up. The vbn clamp is an NMOS diode in
the vbn p-well, which carries the 100 nA of the CMFB at about 0.35 V. The vbp
clamp is a pair of NMOS diodes from vdd to vbp in a p-well on vdd, which
carries the 1 uA of the replica sink at about 0.40 V of forward bias at ss.

The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | inputs, on the virtual ground of the integrator |
| outp, outn | output | outputs |
| vcm | input | common-mode reference, 0.45 V |
| iref | input | 200 nA reference, sunk by the block |
| vdd, vss | supply | 1.2 V and ground |

The schematic is blocks/ota/ota.spice. Every subcircuit that it uses is
written by a tiler, and `make blocks` joins them into build/blocks/ota.spice.

## 2. Sizes

The tiler instances are listed below. In each pair, device a sits on the p side
and device b on the n side. The currents are those of one side at tt, printed
by `make ota` (benches/ota_sweep/sweep.sp at factor 1) at commit 0f5b54b.

| Position | Instance | Kind | Pattern | Fingers each | NMOS W/L | PMOS W/L | Current, tt |
|---|---|---|---|---|---|---|---|
| main inverter | ota_main_n, ota_main_p | nfet_dnw_first, pfet_first | centroid | 2 | 24/2 um | 80/0.5 um | 2.10 uA |
| diode-connected load | ota_diode_n, ota_diode_p | nfet_dnw_first, pfet_first | interdigitated | 1 | 24/2 um | 80/0.5 um | 1.16 uA |
| cross-coupled load | ota_cross_n, ota_cross_p | nfet_dnw_cross, pfet_cross | interdigitated | 1 | 23/2 um | 76.665/0.5 um | 1.11 uA |
| second stage | ota_second_n, ota_second_p | nfet_dnw_out, pfet_out | interdigitated | 1 | 60/1 um | 240/0.5 um | 3.56 uA |
| feedforward | ota_ff_n, ota_ff_p | nfet_dnw_out, pfet_out | centroid | 2 | 60/1 um | 240/0.5 um | 6.43 uA |

The cross-coupled load is 0.958 times the diode-connected load, so that the
first stage keeps a positive differential load conductance under mismatch while
its gain stays near 20. The first-stage NMOS has L = 2 um for flicker noise.

The bias and CMFB instances are listed below.

| Instance | Tiler and kind | Devices | Function |
|---|---|---|---|
| ota_ref | mirror nfet 1:5:2, 1 finger per step | 8 | iref diode, 1 uA replica sink, 400 nA CMFB bias |
| ota_replica | pair pfet, interdigitated, 1 each | 2 | replica, both fingers in parallel |
| ota_clamp_p | pair nfet_dnw_first, interdigitated, 1 each | 2 | vbp clamp, p-well on vdd |
| ota_clamp_n | pair nfet_dnw, interdigitated, 1 each | 2 | vbn clamp (device a), device b held off |
| ota_cmfb_tail | mirror pfet_first 4:1, 1 finger per step | 5 | PMOS diode and 100 nA tail |
| ota_cmfb_pair | pair pfet_first, centroid, 2 each | 4 | CMFB input pair, gates on the sense node and vcm |
| ota_cmfb_load | mirror nfet 1:1, 1 finger per step | 2 | CMFB mirror load, output on vbn |
| ota_c1 | mim_array, 2 tiles each, ring kind capacitor | 4 and a ring of 14 | first-stage capacitor, 1.02 pF each way; the ring is cz, 7.13 pF from zc to vss |
| res_sense | resistor_array pair sense 2, ends series | 4 and 2 end segments | 500 kOhm from each output to the sense node; the end chain is rz, 500 kOhm from vbn to zc |

The OTA holds 53 transistor instances, 6 kit resistor devices and 18 MiM tiles,
as printed by `tclsh benches/ota_sweep/instances.tcl build/blocks/ota.spice ota
24 90` in `make ota`. With the 24 DAC drivers it holds 77 transistors against
the cap of 90 of doc/sim_budget.md section 8.5 (review finding R14). The end
dummies of the tiler rows are poly stripes and form no transistor
(doc/tilers.md section 2). The tiler instances pass drc, lvs and pex in
`signoff run`. The OTA itself has no layout yet.

## 3. Operating point

The bench benches/ota_op/ota_op.sp closes the differential loop at DC only,
through a 0.16 mHz low-pass, and loads each output with 6 pF in parallel with
200 kOhm to vcm. It prints the well voltages, the forward bias of each well,
the output common mode against vcm, the supply current of the OTA (the
reference has its own supply) and its ratio to the 200 nA reference. Table 3.1
gives the figures at the five corners on the schematic, from
`signoff sim signoff/integrator.toml ota_op --schematic` in `make ota` at
commit 0f5b54b, 27 C and 1.2 V.

| Corner | vbn | vbp | FBB n | FBB p | Output CM - vcm | OTA current | Ratio to iref |
|---|---|---|---|---|---|---|---|
| tt | 0.235 V | 0.966 V | 0.235 V | 0.234 V | 0.05 mV | 30.30 uA | 151.5 |
| ss_rchigh | 0.276 V | 0.924 V | 0.276 V | 0.276 V | 5.44 mV | 28.88 uA | 144.4 |
| ff_rclow | 0.189 V | 1.011 V | 0.189 V | 0.189 V | -2.34 mV | 31.44 uA | 157.2 |
| ss_rclow | 0.276 V | 0.924 V | 0.276 V | 0.276 V | 5.44 mV | 28.88 uA | 144.4 |
| ff_rchigh | 0.189 V | 1.011 V | 0.189 V | 0.189 V | -2.34 mV | 31.44 uA | 157.2 |

Both wells stay inside the window of 0.05 V to 0.35 V of forward bias at every
corner, and the current moves by 8 % between ss and ff at 27 C. With the
200 nA reference and the DAC share of 6 x 0.45 V over the tap, 9.17 uA at tt
and 10.78 uA with low resistors (250.4 kOhm, doc/devices.md section 8), the
first integrator draws 39.7 uA at tt and 42.4 uA at ff with low resistors, by
hand, against the limit of 50 uA and the design target of 42 uA (finding R4). The replica
drain sits on vbp, 0.2 V to 0.3 V from the source, while the OTA PMOS drains sit
near 0.45 V, so the OTA runs about 7 % above the replica's share. At the temperature
crossings (finding R10) the ratio spans 11.2 to 5,515 (doc/crossings.md
section 5).

## 4. Open-loop response

The bench benches/ota_ac/ota_ac.sp holds the operating point of section 3 and
drives the differential input. gain_db is the gain at 10 Hz, gbw_mhz the
unity-gain frequency and pm_deg 180 deg plus the phase of the inverted gain at
that frequency. Table 4.1 gives the figures from
`signoff sim signoff/integrator.toml ota_ac --schematic` in `make ota` at
commit 0f5b54b, against the limits of 45 dB, 4 MHz and 60 deg.

| Corner | gain_db | gbw_mhz | pm_deg |
|---|---|---|---|
| tt | 52.22 | 6.840 | 78.17 |
| ss_rchigh | 52.39 | 6.445 | 79.08 |
| ff_rclow | 51.92 | 7.173 | 77.18 |
| ss_rclow | 51.85 | 6.471 | 77.34 |
| ff_rchigh | 52.43 | 7.144 | 78.94 |
| tt, 10 mismatch samples | 50.53 to 53.91 | 6.458 to 7.197 | 78.01 to 78.38 |

Every row holds on the schematic with at least 5.5 dB, 2.4 MHz and 17 deg of
margin. The gain stays below the design target of 55 dB by 2.8 dB at tt,
because the cross-coupled load is kept 4 % weaker than the diode-connected load
against mismatch. The unity-gain frequency meets the 6 MHz target and the
phase margin the 65 deg target at every corner.

The unity-gain frequency is compared with 1.1 gmff / CL for CL = 7 pF. At tt
ota_op gives gmff = 260.7 uS from the real part of the differential
transconductance at 20 MHz with the outputs held, and the sum of the gm of the
four feedforward devices at the operating point gives 268.5 uS (sweep.sp).
The hand figures are 6.52 MHz and 6.71 MHz against the simulated 6.84 MHz.

## 5. Common mode

For a common-mode input only the feedforward path inverts, so the
common-mode transconductance is gmcm = k gm2 - gmff with k the first-stage
common-mode gain. ota_op measures gmcm as the current that each output sources
for 1 V on both inputs at 10 Hz with the outputs held. Table 5.1 gives it with
gmff and their ratio, from the run of section 3, against the rule
gmcm <= -0.2 gmff (finding R1).

| Corner | gmcm | gmff | gmcm / gmff |
|---|---|---|---|
| tt | -133.0 uS | 260.7 uS | -0.510 |
| ss_rchigh | -125.7 uS | 247.3 uS | -0.508 |
| ff_rclow | -139.0 uS | 271.3 uS | -0.512 |
| ss_rclow | -125.7 uS | 246.0 uS | -0.511 |
| ff_rchigh | -139.0 uS | 272.8 uS | -0.510 |

The loop through cap1 is measured with the integrator (cm_loop and startup
benches), which are not yet built.

## 6. Noise

The bench benches/ota_noise/ota_noise.sp refers the noise of the differential
output to the differential input over 20 Hz to 20 kHz. Both sides are equal, so
one side carries the total divided by the square root of two. Table 6.1 gives
the figures of one side from `signoff sim signoff/integrator.toml ota_noise
--schematic` in `make ota` at commit 0f5b54b, against the allowance of
8.4 uVrms for each side (finding R6).

| Corner | 20 Hz to 20 kHz | Density at 20 Hz | at 1 kHz | at 20 kHz |
|---|---|---|---|---|
| tt | 7.09 uVrms | 438.7 nV/rtHz | 82.3 nV/rtHz | 28.7 nV/rtHz |
| ss_rchigh | 7.14 uVrms | 439.9 nV/rtHz | 82.6 nV/rtHz | 29.1 nV/rtHz |
| ff_rclow | 7.06 uVrms | 438.0 nV/rtHz | 82.0 nV/rtHz | 28.5 nV/rtHz |
| ss_rclow | 7.13 uVrms | 439.9 nV/rtHz | 82.6 nV/rtHz | 29.1 nV/rtHz |
| ff_rchigh | 7.06 uVrms | 438.0 nV/rtHz | 82.0 nV/rtHz | 28.5 nV/rtHz |

The hand estimate at tt takes the flicker density at 20 Hz for 1 um2 of gate
from doc/devices.md section 4 at 0.2 V of forward bias (nfet L = 2 um,
5210 nV um/rtHz; pfet L = 0.5 um, 3110 nV um/rtHz) and weights the NMOS and the
PMOS of each inverter by their gm/Id (22.6 /V and 18.2 /V). The main inverter
(96 um2 and 80 um2 of gate) gives 333 nV/rtHz. The diode-connected and the
cross-coupled inverters give 471 nV/rtHz and 481 nV/rtHz at their gates,
referred to the input by their gm over that of the main inverter (0.55 and
0.53 by the currents of Table 2.1), 260 nV/rtHz and 254 nV/rtHz. Together they
make 493 nV/rtHz at 20 Hz, 12 % above the simulated 438.7 nV/rtHz. The simulated
spectrum has a flat part of about 29 nV/rtHz at 20 kHz, which gives 4.1 uVrms
over the band and, with the flicker part, the 7.1 uVrms of Table 6.1.

## 7. Feedforward current

`bash benches/ota_sweep/run.sh build/ota_sweep` in `make ota` scales the widths
of both feedforward pairs in a copy of the schematic for a feedforward current
of 2 uA to 6 uA per side, from the 6.43 uA of the design, and runs
benches/ota_sweep/sweep.sp at tt on each copy. The bias loops stay active, so
each point prints the current it reached. The hand figure is
1.1 gmff / (2 pi 7 pF) from the gm of the feedforward devices at the operating
point. Table 7.1 gives the figures at commit 0f5b54b (finding R2).

| Target | Width factor | Feedforward current | vbn | gain_db | gbw_mhz | pm_deg | Hand | Simulated / hand |
|---|---|---|---|---|---|---|---|---|
| 2 uA | 0.311 | 2.65 uA | 0.277 V | 54.06 | 3.812 | 42.01 | 2.434 MHz | 1.57 |
| 3 uA | 0.467 | 0.72 uA | 0.018 V | 49.57 | 2.536 | 52.36 | 1.895 MHz | 1.34 |
| 4 uA | 0.622 | 3.50 uA | 0.215 V | 52.30 | 4.350 | 65.94 | 3.919 MHz | 1.11 |
| 5 uA | 0.778 | 4.81 uA | 0.229 V | 52.37 | 5.379 | 72.94 | 5.125 MHz | 1.05 |
| 6 uA | 0.933 | 5.95 uA | 0.233 V | 52.27 | 6.396 | 77.00 | 6.243 MHz | 1.03 |

The review's case holds. Below about 3.5 uA per side the phase margin falls
under 60 deg and the unity-gain frequency under 4 MHz. Between 4 uA and 6 uA
the simulated unity-gain frequency lies within 11 % of the hand figure. At the
3 uA point the common-mode transconductance is near zero, the CMFB loses its
grip and drives vbn to 0.018 V, so the feedforward current collapses to
0.72 uA. The 2 uA point settles elsewhere, with vbn at 0.277 V. Both low
points are therefore not a measurement of the feedforward path alone, and they
show the common-mode hazard of finding R1 in the OTA on its own.

## 8. Quarter-W input devices

The same run quarters the width of every device gated by inp or inn, the main
and feedforward pairs of both sides, in a copy of the schematic, and runs
ota_ac at tt on it with `-D ota_netlist=`. Table 8.1 gives both (finding R7).

| Case | gain_db | gbw_mhz |
|---|---|---|
| schematic | 52.22 | 6.840 |
| quarter-W copy | 42.46 | 1.941 |

The copy fails both the gain row (45 dB) and the unity-gain row (4 MHz).
The patch tests/faults/input_pair_quarter_w.patch makes the same cut in the
layout. It tiles the four pairs gated by inp and inn from quarter-width
fingers and leaves every other instance as it is. The sign-off configuration
plants it twice, as the faults input_pair_quarter_w_gain and
input_pair_quarter_w_gbw, which must fail the rows ota_gain and ota_gbw on
the extracted netlist. Table 8.2 gives the figures of `signoff run
signoff/integrator.toml --only faults` on commit 741f1f3.

| Case | gain_db, five corners | gbw_mhz, five corners | Result |
|---|---|---|---|
| layout | 51.85 to 52.44 | 5.965 to 6.682 | both rows met |
| layout with the patch | 41.77 to 42.97 | 1.68 to 1.97 | both faults caught |

At tt the patched layout gives 42.46 dB and 1.834 MHz, and its phase margin of
65.0 deg still meets its row.

## 9. Layout

The layout is written by blocks/ota/ota.tcl, which places the tiler instances
of the schematic and routes them in Magic (`make blocks`, build/blocks/ota.mag).
The generator reads the instances and their nets from blocks/ota/ota.spice and
the port order of each tiler subcircuit, so the wiring follows the schematic.
Each instance keeps its own closed guard ring. The instances stand in stacks
from left to right, as listed in table 9.1 (coordinates in um, from the run of
`make blocks` at commit c0c0ad0, and ota_c1 from the run at commit 4d26670,
where its ring capacitor made it 1.7 um wider and 2.3 um taller).

| Stack | x | Instances, bottom up | Wells |
|---|---|---|---|
| 1 | 0 to 9.68 | ota_ff_p | n-well on vbp |
| 2 | 11.08 to 19.76 | ota_second_p | n-well on vbp |
| 3 | 21.16 to 30.84 | ota_main_p, ota_diode_p, ota_replica | n-well on vbp |
| 4 | 32.24 to 41.92 | ota_cross_p, ota_cmfb_pair | vbp, then vdd |
| 5 | 46.22 to 68.36 | ota_second_n, ota_ff_n, ota_main_n, ota_diode_n | deep n-well region |
| 6 | 68.86 to 91.00 | ota_cross_n, ota_clamp_p, ota_clamp_n, ota_ref, ota_cmfb_load | deep n-well region |
| 7 | 99.60 to 112.85 | res_sense | substrate |
| 8 | 114.85 to 125.53 | ota_cmfb_tail | n-well on vdd |
| above 7 and 8 | 93.00 to 154.00, y 90.25 to 202.68 | ota_c1 | none |

The NMOS stacks share one deep n-well. Each instance brings its own deep n-well
and n-well band, and the generator joins them with deep n-well under the gaps
and n-well over every part of the region that no instance covers, with the
deep n-well 0.4 um inside the region's edge. The p-well of each instance stays
isolated inside its own band. This keeps the NMOS instances 0.5 um apart
instead of the 6.3 um that two separate deep n-wells need. The PMOS stacks
keep 1.4 um between n-wells and 4.3 um from the deep n-well region, which
places their n-well 4.7 um from the deep n-well.

The routing uses two layers above the instances. Each net of a stack has a
vertical metal3 lane over the stack, with a via2 where the lane crosses the
instance's metal2 track of that net. A track is run out on metal2 where the
lane lies beyond it, and a ring is reached by a via1 on its band and a metal2
run along it. The lanes end on metal4 buses, one for each of the 17 nets,
below the instances (y -1.2 to -17.2). The instances hold no metal3 or metal4
of their own, except ota_c1, whose ports run down on metal3 past the left and
right of stacks 7 and 8, and whose ring capacitor is joined on metal5. The
ends of rz sit on the lower heads of res_sense, where their metal2 runs take
the two upper of the four heights, clear of the metal2 track of chain a. The port pins are labelled on the metal4 buses at the
left edge, in the order of the schematic's ports.

Table 9.2 gives the size and the device count. The count is printed by
`tclsh benches/ota_sweep/instances.tcl build/extracted/ota.spice ota 24 90`
after `signoff extract signoff/integrator.toml ota` at commit 522c0e3, and the
size by `make blocks` at commit 4d26670.

| Quantity | Value |
|---|---|
| Size | 156.19 um x 266.08 um |
| Area | 41,560 um2 |
| Transistors | 53, 77 with the 24 DAC drivers (cap 90) |
| Resistors | 6 (res_sense, two 500 kOhm chains of two segments, and rz of the two end segments) |
| MiM tiles | 18 (4 of the first-stage capacitor, 14 of cz) |

The area is 2.7 times the plan's 15,000 um2, because the PMOS fingers are 80 um
and 240 um tall and the instances keep their own rings. The whole integrator
can still meet 0.1 mm2 with the OTA turned on its side above the cap1 array
(303 um x 110 um) and the resistor array beside it, about 85,000 um2.

The cell ota passes drc (the kit's KLayout deck and Magic's full rules), lvs
with sizes and pex in `signoff run`. The own ring rule runs on it with
`bash checks/rings.sh --dir build/blocks --netlist build/blocks/ota.spice ota`,
and the centroid test on the gates of inp and inn over the whole block gives a
difference of 0.000 nm (tests/test_ota.sh, case ota_layout_centroid_inputs).
The second stage and the diode-connected and cross-coupled loads are
interdigitated pairs of one finger each, so they have no common centroid.

## 10. Extracted figures

The rows are judged on the netlist that Magic extracts from the layout, with
wiring capacitance. Table 10.1 gives the extracted figures beside those of the
schematic (table 4.1), from `signoff run signoff/integrator.toml --only
pex,spec,goals` on the layout of commit c0c0ad0.

| Corner | gain_db schematic | gain_db layout | gbw_mhz schematic | gbw_mhz layout | pm_deg schematic | pm_deg layout |
|---|---|---|---|---|---|---|
| tt | 52.22 | 52.21 | 6.840 | 6.351 | 78.17 | 78.58 |
| ss_rchigh | 52.39 | 52.40 | 6.445 | 5.965 | 79.08 | 79.38 |
| ff_rclow | 51.92 | 51.92 | 7.173 | 6.682 | 77.18 | 77.72 |
| ss_rclow | 51.85 | 51.85 | 6.471 | 5.987 | 77.34 | 77.87 |
| ff_rchigh | 52.43 | 52.43 | 7.144 | 6.659 | 78.94 | 79.26 |
| tt, 10 mismatch samples | 50.53 to 53.91 | 50.98 to 55.32 | 6.458 to 7.197 | 6.215 to 6.647 | 78.01 to 78.38 | 78.46 to 78.73 |

Every row holds after extraction, with at least 5.9 dB, 1.96 MHz and 17.7 deg
of margin. The unity-gain frequency falls by 7 %. The extracted netlist holds
0.20 pF and 0.26 pF of wiring on outn and outp against the 6 pF load, and
0.35 pF and 0.38 pF on xn and xp, most of it the bottom plate of ota_c1. The
gain and the phase margin barely move. The current, gmcm / gmff, the forward
bias of the wells and the noise equal those of the schematic to the printed
digits (idd 28.9 uA to 31.4 uA, gmcm / gmff -0.508 at worst, noise 7.06 uVrms
to 7.14 uVrms per side). The output common mode at ss_rclow moves from 5.4 mV
to 5.6 mV.

With the CMFB zero of section 1, `signoff run signoff/integrator.toml` at
commit 4d26670 gives 51.85 dB to 52.44 dB, 5.966 MHz to 6.682 MHz and
77.75 deg to 79.40 deg at the five corners, and 51.00 dB to 55.20 dB,
6.134 MHz to 6.571 MHz and 78.41 deg to 78.62 deg over the ten samples. rz
and cz carry only the common mode, so the differential rows move by less than
0.02 dB, 0.001 MHz and 0.03 deg at the corners.

## 11. Offset

The bench benches/ota_offset/ota_offset.sp closes a unity loop at DC around
the extracted OTA (each input at vcm plus or minus half the differential
output, which is negative feedback because the OTA inverts) and prints the
differential input in uV. The stretch row offset_sigma takes the standard
deviation over 40 mismatch samples with fixed seeds at tt. Table 11.1 gives
the result of `signoff sim signoff/integrator.toml ota_offset --corner tt` at
commit 522c0e3.

| Figure | Value |
|---|---|
| offset sigma, 40 samples | 686 uV |
| least and greatest sample | -1073 uV and 1500 uV |

The offset adds to the integrator's own DC error and is removed by the loop of
the modulator. It is not a row of the specification.

## 12. Design bounds in the sign-off

The sign-off configuration carries the bounds below as stretch rows of the
project, with a [[goal]] on the worst corner of each, so that `signoff run`
fails when one is broken. They are judged on the extracted netlist.

| Bound | Figure | Worst corner after extraction |
|---|---|---|
| gmcm / gmff at most -0.2 | ota_op.gmcm_ratio | -0.508 (ss_rchigh) |
| forward bias of vbn from 0.05 V to 0.35 V | ota_op.fbb_n_v | 0.189 V (ff_rclow) and 0.276 V (ss_rchigh) |
| forward bias of vbp from 0.05 V to 0.35 V | ota_op.fbb_p_v | 0.189 V (ff_rclow) and 0.276 V (ss_rchigh) |
| output common mode within 20 mV of vcm | ota_op.vocm_mv | -2.3 mV (ff_rchigh) and 5.6 mV (ss_rclow) |
| noise of one side at most 8.4 uVrms | ota_noise.side_uv | 7.14 uVrms (ss_rchigh) |

## 13. Open points

The clamps were not driven to their limit by any bench of this datasheet,
because the start-up of the wells is measured with the integrator. The
crossings of temperature and supply fail: the OTA rows miss at six of the ten
crossings, and the outputs latch at ff, 85 C, 1.26 V (doc/crossings.md). The gain target of
55 dB is missed by 2.8 dB (section 4).
