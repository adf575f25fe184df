# nfet_01v8 and pfet_01v8 at the inverter trip point

## 1. Devices and bias

The OTA inverters of the first integrator trip near 0.45 V at 1.2 V, with both devices in weak inversion. Each well takes a forward bias of 0 V to 0.40 V. All NMOS p-wells of the OTA share the net vbn from the CMFB, and all PMOS n-wells share the net vbp from the bias loop. This datasheet gives the current, gm/Id, output conductance, capacitances and gate noise of nfet_01v8 and pfet_01v8 at that point, and checks that the unit fingers of the leaf cells can carry the OTA currents at every corner.

The bias of each device is listed below.

| Quantity | nfet_01v8 | pfet_01v8 |
|---|---|---|
| Gate drive | VGS = 0.45 V | VSG = 0.75 V |
| Drain | VDS = 0.45 V | VSD = 0.75 V |
| Source | 0 V | 1.2 V |
| Bulk | +FBB | 1.2 V - FBB |
| Corners | tt, ss, ff at 27 C | tt, ss, ff at 27 C |

Two sets of probes are simulated at this bias, as listed below.

| Probe set | Width W | Length L | Forward bias FBB |
|---|---|---|---|
| Length study | 10 um | 0.5, 1, 2 um | 0, 0.2, 0.4 V |
| Unit finger | unit(nfet_w), unit(pfet_w) | unit(nfet_l), unit(pfet_l) | 0, 0.05, 0.2, 0.35, 0.4 V |

The tables of this datasheet were made by `make study` at commit 69890d4, at tt, ss and ff, 27 C and 1.2 V. The unit sizes are read from leaves/lib/units.tcl, or from the file named by the environment variable LEAF_UNITS. The tables of this datasheet were made with the unit sizes nfet W = 10 um, L = 1 um and pfet W = 40 um, L = 0.5 um. Every width lies inside the widest bin of both models (7 um to 1010 um). The lengths of 0.5, 1 and 2 um lie on bin edges of both models, and ngspice takes one of the two bins. The length study is normalised to 1 um of width, or to 1 um2 of gate for noise. The unit finger figures are for the whole finger.

## 2. Testbench

The deck benches/devices/devices.spice holds 18 length-study probes and 10 unit-finger probes for each corner. A probe places the device on ideal gate, drain and bulk sources, with a zero-volt source in series with the drain. A current-controlled voltage source copies the drain current onto an output node at 1 V/A, so that .noise reports the drain-current noise without the noise of a load. The drain and source regions are drawn as 0.36 um contact regions, so AD = AS = 0.36 W and PD = PS = 2 (W + 0.36 um). The run script writes the unit sizes beside the deck as SPICE parameters (unit_nfet_w, unit_nfet_l, unit_pfet_w, unit_pfet_l).

The sky130 devices are subcircuit wrappers, and the figures are read from the BSIM4 instance inside each probe, for example @m.xnl1b200.xdut.msky130_fd_pr__nfet_01v8[gm] for the length study or @m.xpub350.xdut.msky130_fd_pr__pfet_01v8[id] for the unit pfet finger at 0.35 V. The figures are defined below.

| Figure | Source |
|---|---|
| Id | instance id |
| gm/Id | instance gm over id |
| gds | instance gds |
| cgg | instance cgg, intrinsic only |
| cgdo, cgso | instance gate-drain and gate-source overlap capacitance |
| cdb | instance capbd, the drain-bulk junction |
| Flicker noise | .noise contribution 1overf of the device, referred to the gate |
| Thermal noise | all other .noise contributions of the device (channel, body and series resistors), referred to the gate |

Note that the BSIM4 cgg excludes the overlap capacitance, so the total gate capacitance is cgg + cgdo + cgso. Each noise contribution is divided by the gain from the gate source to the output at the same frequency, which is gm at these frequencies. The length study then multiplies it by sqrt(W L) to give the density for 1 um2 of gate. The thermal figure is given at 20 kHz and is flat over the audio band.

The study is run, tabulated and checked with the commands below. Every ngspice run uses one thread. `make study` took 14 s to 17 s on one core in two runs, almost all of it in ngspice.

| Command | Function |
|---|---|
| `make study` | runs `bash benches/devices/run.sh build/study` (tt, ss and ff, output checks, gm/Id hand check) and prints the tables with `tclsh benches/devices/tables.tcl build/study` |
| `tclsh benches/devices/handcheck.tcl build/study` | gm/Id hand check of section 5 |
| `tclsh benches/devices/sizing.tcl build/study --cap N` | window check, finger counts and OTA transistor count of section 6 |
| `bash tests/run.sh devices` | tests of the run, the readers, the hand check and the sizing check |

Each corner folder of build/study holds study.dat (length study), units.dat (unit fingers) and handcheck.dat, each framed by a corner line, a column line and an end line.

## 3. Operating point

The tables of this section give the operating point of each device per um of width. All of them were printed by `make study`.

Table 3.1 gives nfet_01v8 at tt and 27 C.

| L (um) | FBB (V) | Id (nA/um) | gm/Id (1/V) | gds (nS/um) | cgg (fF/um) | cgdo (fF/um) | cgso (fF/um) | cdb (fF/um) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.00 | 11.5 | 24.9 | 3.09 | 1.59 | 0.246 | 0.246 | 0.607 |
| 0.5 | 0.20 | 38.5 | 23.1 | 10.0 | 1.88 | 0.246 | 0.246 | 0.663 |
| 0.5 | 0.40 | 132 | 21.0 | 32.3 | 2.20 | 0.246 | 0.246 | 0.739 |
| 1 | 0.00 | 11.3 | 24.9 | 2.14 | 3.64 | 0.246 | 0.246 | 0.607 |
| 1 | 0.20 | 41.8 | 22.9 | 7.45 | 4.22 | 0.246 | 0.246 | 0.663 |
| 1 | 0.40 | 162 | 20.8 | 24.7 | 4.83 | 0.246 | 0.246 | 0.739 |
| 2 | 0.00 | 9.67 | 24.3 | 1.87 | 7.85 | 0.246 | 0.246 | 0.607 |
| 2 | 0.20 | 34.5 | 22.6 | 6.05 | 8.93 | 0.246 | 0.246 | 0.663 |
| 2 | 0.40 | 127 | 20.3 | 18.0 | 10.0 | 0.246 | 0.246 | 0.739 |

Table 3.2 gives nfet_01v8 at ss and 27 C.

| L (um) | FBB (V) | Id (nA/um) | gm/Id (1/V) | gds (nS/um) | cgg (fF/um) | cgdo (fF/um) | cgso (fF/um) | cdb (fF/um) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.00 | 7.44 | 25.2 | 1.99 | 1.52 | 0.238 | 0.238 | 0.697 |
| 0.5 | 0.20 | 25.7 | 23.3 | 6.68 | 1.81 | 0.238 | 0.238 | 0.762 |
| 0.5 | 0.40 | 90.9 | 21.2 | 22.4 | 2.14 | 0.238 | 0.238 | 0.849 |
| 1 | 0.00 | 7.60 | 25.2 | 1.44 | 3.51 | 0.238 | 0.238 | 0.697 |
| 1 | 0.20 | 29.0 | 23.2 | 5.27 | 4.11 | 0.238 | 0.238 | 0.762 |
| 1 | 0.40 | 117 | 21.1 | 18.5 | 4.74 | 0.238 | 0.238 | 0.849 |
| 2 | 0.00 | 6.61 | 24.6 | 1.29 | 7.60 | 0.238 | 0.238 | 0.697 |
| 2 | 0.20 | 24.3 | 22.8 | 4.40 | 8.72 | 0.238 | 0.238 | 0.762 |
| 2 | 0.40 | 92.0 | 20.7 | 13.8 | 9.85 | 0.238 | 0.238 | 0.849 |

Table 3.3 gives nfet_01v8 at ff and 27 C.

| L (um) | FBB (V) | Id (nA/um) | gm/Id (1/V) | gds (nS/um) | cgg (fF/um) | cgdo (fF/um) | cgso (fF/um) | cdb (fF/um) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.00 | 17.6 | 24.6 | 4.77 | 1.67 | 0.255 | 0.255 | 0.508 |
| 0.5 | 0.20 | 57.3 | 22.8 | 15.0 | 1.95 | 0.255 | 0.255 | 0.555 |
| 0.5 | 0.40 | 192 | 20.8 | 46.3 | 2.26 | 0.255 | 0.255 | 0.619 |
| 1 | 0.00 | 16.8 | 24.5 | 3.15 | 3.77 | 0.255 | 0.255 | 0.508 |
| 1 | 0.20 | 60.0 | 22.6 | 10.4 | 4.33 | 0.255 | 0.255 | 0.555 |
| 1 | 0.40 | 224 | 20.4 | 32.7 | 4.92 | 0.255 | 0.255 | 0.619 |
| 2 | 0.00 | 14.1 | 24.1 | 2.67 | 8.10 | 0.255 | 0.255 | 0.508 |
| 2 | 0.20 | 48.9 | 22.3 | 8.25 | 9.13 | 0.255 | 0.255 | 0.555 |
| 2 | 0.40 | 173 | 19.8 | 23.1 | 10.2 | 0.255 | 0.255 | 0.619 |

Table 3.4 gives pfet_01v8 at tt and 27 C.

| L (um) | FBB (V) | Id (nA/um) | gm/Id (1/V) | gds (nS/um) | cgg (fF/um) | cgdo (fF/um) | cgso (fF/um) | cdb (fF/um) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.00 | 4.11 | 20.3 | 0.560 | 1.24 | 0.0728 | 0.0740 | 0.453 |
| 0.5 | 0.20 | 12.8 | 18.2 | 1.63 | 1.51 | 0.0728 | 0.0740 | 0.483 |
| 0.5 | 0.40 | 43.5 | 16.9 | 5.27 | 1.86 | 0.0728 | 0.0740 | 0.520 |
| 1 | 0.00 | 0.868 | 22.7 | 0.0402 | 2.37 | 0.0728 | 0.0740 | 0.453 |
| 1 | 0.20 | 3.18 | 19.7 | 0.139 | 2.86 | 0.0728 | 0.0740 | 0.483 |
| 1 | 0.40 | 12.3 | 17.5 | 0.526 | 3.55 | 0.0728 | 0.0740 | 0.520 |
| 2 | 0.00 | 0.293 | 22.9 | 0.00698 | 4.16 | 0.0728 | 0.0740 | 0.453 |
| 2 | 0.20 | 1.03 | 19.9 | 0.0242 | 5.07 | 0.0728 | 0.0740 | 0.483 |
| 2 | 0.40 | 3.75 | 17.7 | 0.0856 | 6.40 | 0.0728 | 0.0740 | 0.520 |

Table 3.5 gives pfet_01v8 at ss and 27 C.

| L (um) | FBB (V) | Id (nA/um) | gm/Id (1/V) | gds (nS/um) | cgg (fF/um) | cgdo (fF/um) | cgso (fF/um) | cdb (fF/um) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.00 | 2.93 | 21.1 | 0.373 | 1.20 | 0.0707 | 0.0718 | 0.482 |
| 0.5 | 0.20 | 9.43 | 18.7 | 1.12 | 1.45 | 0.0707 | 0.0718 | 0.514 |
| 0.5 | 0.40 | 32.6 | 17.1 | 3.68 | 1.80 | 0.0707 | 0.0718 | 0.553 |
| 1 | 0.00 | 0.649 | 23.4 | 0.0298 | 2.32 | 0.0707 | 0.0718 | 0.482 |
| 1 | 0.20 | 2.47 | 20.2 | 0.108 | 2.81 | 0.0707 | 0.0718 | 0.514 |
| 1 | 0.40 | 9.85 | 17.7 | 0.420 | 3.49 | 0.0707 | 0.0718 | 0.553 |
| 2 | 0.00 | 0.226 | 23.6 | 0.00536 | 4.08 | 0.0707 | 0.0718 | 0.482 |
| 2 | 0.20 | 0.820 | 20.4 | 0.0193 | 4.97 | 0.0707 | 0.0718 | 0.514 |
| 2 | 0.40 | 3.06 | 17.9 | 0.0701 | 6.29 | 0.0707 | 0.0718 | 0.553 |

Table 3.6 gives pfet_01v8 at ff and 27 C.

| L (um) | FBB (V) | Id (nA/um) | gm/Id (1/V) | gds (nS/um) | cgg (fF/um) | cgdo (fF/um) | cgso (fF/um) | cdb (fF/um) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.00 | 5.70 | 19.6 | 0.832 | 1.29 | 0.0751 | 0.0763 | 0.422 |
| 0.5 | 0.20 | 17.3 | 17.8 | 2.37 | 1.56 | 0.0751 | 0.0763 | 0.450 |
| 0.5 | 0.40 | 57.8 | 16.7 | 7.50 | 1.91 | 0.0751 | 0.0763 | 0.484 |
| 1 | 0.00 | 1.15 | 22.0 | 0.0538 | 2.42 | 0.0751 | 0.0763 | 0.422 |
| 1 | 0.20 | 4.07 | 19.2 | 0.179 | 2.92 | 0.0751 | 0.0763 | 0.450 |
| 1 | 0.40 | 15.4 | 17.3 | 0.656 | 3.62 | 0.0751 | 0.0763 | 0.484 |
| 2 | 0.00 | 0.378 | 22.3 | 0.00902 | 4.24 | 0.0751 | 0.0763 | 0.422 |
| 2 | 0.20 | 1.28 | 19.5 | 0.0303 | 5.18 | 0.0751 | 0.0763 | 0.450 |
| 2 | 0.40 | 4.57 | 17.5 | 0.104 | 6.52 | 0.0751 | 0.0763 | 0.484 |

At L = 1 um and tt, a forward bias of 0.4 V raises the current of either device about 14 times over no bias, while gm/Id falls from 24.9 /V to 20.8 /V (NMOS) and from 22.7 /V to 17.5 /V (PMOS). The PMOS passes 13 times less current per um than the NMOS at L = 1 um, 2.8 times less at L = 0.5 um and 33 times less at L = 2 um, all at tt without bias.

## 4. Noise

The tables of this section give the input-referred gate noise for 1 um2 of gate in nV um/rtHz. The noise of a device of gate area W L is the table value divided by sqrt(W L). All of them were printed by `make study`.

Table 4.1 gives the noise of nfet_01v8 at tt and 27 C.

| L (um) | FBB (V) | flicker 20 Hz | flicker 1 kHz | flicker 20 kHz | thermal |
|---|---|---|---|---|---|
| 0.5 | 0.00 | 4610 | 891 | 253 | 192 |
| 0.5 | 0.20 | 4820 | 933 | 265 | 107 |
| 0.5 | 0.40 | 4880 | 944 | 268 | 60.8 |
| 1 | 0.00 | 4970 | 960 | 273 | 282 |
| 1 | 0.20 | 5120 | 990 | 281 | 153 |
| 1 | 0.40 | 4940 | 955 | 271 | 86.8 |
| 2 | 0.00 | 5200 | 1010 | 286 | 428 |
| 2 | 0.20 | 5210 | 1010 | 286 | 241 |
| 2 | 0.40 | 4890 | 946 | 269 | 144 |

Table 4.2 gives the noise of nfet_01v8 at ss and 27 C.

| L (um) | FBB (V) | flicker 20 Hz | flicker 1 kHz | flicker 20 kHz | thermal |
|---|---|---|---|---|---|
| 0.5 | 0.00 | 4550 | 879 | 250 | 238 |
| 0.5 | 0.20 | 4780 | 924 | 263 | 130 |
| 0.5 | 0.40 | 4920 | 951 | 270 | 72.0 |
| 1 | 0.00 | 4920 | 951 | 270 | 343 |
| 1 | 0.20 | 5120 | 990 | 281 | 182 |
| 1 | 0.40 | 5030 | 972 | 276 | 99.4 |
| 2 | 0.00 | 5180 | 1000 | 285 | 515 |
| 2 | 0.20 | 5270 | 1020 | 290 | 283 |
| 2 | 0.40 | 5010 | 970 | 276 | 163 |

Table 4.3 gives the noise of nfet_01v8 at ff and 27 C.

| L (um) | FBB (V) | flicker 20 Hz | flicker 1 kHz | flicker 20 kHz | thermal |
|---|---|---|---|---|---|
| 0.5 | 0.00 | 4670 | 904 | 257 | 156 |
| 0.5 | 0.20 | 4860 | 939 | 267 | 88.4 |
| 0.5 | 0.40 | 4820 | 933 | 265 | 51.7 |
| 1 | 0.00 | 5010 | 969 | 275 | 233 |
| 1 | 0.20 | 5100 | 986 | 280 | 130 |
| 1 | 0.40 | 4840 | 937 | 266 | 76.3 |
| 2 | 0.00 | 5200 | 1010 | 286 | 358 |
| 2 | 0.20 | 5130 | 992 | 282 | 208 |
| 2 | 0.40 | 4770 | 923 | 262 | 128 |

Table 4.4 gives the noise of pfet_01v8 at tt and 27 C.

| L (um) | FBB (V) | flicker 20 Hz | flicker 1 kHz | flicker 20 kHz | thermal |
|---|---|---|---|---|---|
| 0.5 | 0.00 | 2890 | 409 | 91.5 | 230 |
| 0.5 | 0.20 | 3110 | 440 | 98.5 | 136 |
| 0.5 | 0.40 | 3050 | 431 | 96.4 | 80.8 |
| 1 | 0.00 | 3100 | 438 | 97.9 | 695 |
| 1 | 0.20 | 3480 | 493 | 110 | 375 |
| 1 | 0.40 | 3660 | 518 | 116 | 204 |
| 2 | 0.00 | 3370 | 476 | 107 | 1640 |
| 2 | 0.20 | 3800 | 537 | 120 | 897 |
| 2 | 0.40 | 4070 | 576 | 129 | 495 |

Table 4.5 gives the noise of pfet_01v8 at ss and 27 C.

| L (um) | FBB (V) | flicker 20 Hz | flicker 1 kHz | flicker 20 kHz | thermal |
|---|---|---|---|---|---|
| 0.5 | 0.00 | 2800 | 396 | 88.5 | 271 |
| 0.5 | 0.20 | 3060 | 433 | 96.8 | 157 |
| 0.5 | 0.40 | 3080 | 435 | 97.3 | 91.6 |
| 1 | 0.00 | 3010 | 425 | 95.1 | 803 |
| 1 | 0.20 | 3400 | 481 | 108 | 424 |
| 1 | 0.40 | 3650 | 516 | 115 | 226 |
| 2 | 0.00 | 3280 | 464 | 104 | 1870 |
| 2 | 0.20 | 3720 | 526 | 118 | 1000 |
| 2 | 0.40 | 4040 | 572 | 128 | 544 |

Table 4.6 gives the noise of pfet_01v8 at ff and 27 C.

| L (um) | FBB (V) | flicker 20 Hz | flicker 1 kHz | flicker 20 kHz | thermal |
|---|---|---|---|---|---|
| 0.5 | 0.00 | 2980 | 422 | 94.3 | 197 |
| 0.5 | 0.20 | 3150 | 445 | 99.6 | 118 |
| 0.5 | 0.40 | 3000 | 424 | 94.9 | 71.6 |
| 1 | 0.00 | 3190 | 451 | 101 | 604 |
| 1 | 0.20 | 3560 | 503 | 112 | 333 |
| 1 | 0.40 | 3660 | 518 | 116 | 185 |
| 2 | 0.00 | 3460 | 489 | 109 | 1450 |
| 2 | 0.20 | 3880 | 548 | 123 | 805 |
| 2 | 0.40 | 4090 | 578 | 129 | 451 |

The flicker noise for 1 um2 barely depends on the forward bias or the corner. At 0.4 V of forward bias, flicker noise dominates the NMOS over the whole audio band. With less bias the NMOS thermal noise approaches or exceeds the flicker noise at 20 kHz, most at L = 2 um. Without forward bias the PMOS has 30 % to 40 % less flicker noise than the NMOS at 20 Hz, but it runs at a lower current, so its thermal noise is higher and exceeds its flicker noise at 20 kHz for L = 1 um and 2 um at every bias.

## 5. gm/Id hand check

The simulator's gm/Id is checked at tt, L = 1 um and no forward bias against the slope of ln(Id) taken from two extra probes with the gate drive 5 mV either side of the trip point, gm/Id = ln(I2/I1)/0.01 V. The check fails when the two differ by more than 10 %. The results below were printed by `make study`, whose run script calls benches/devices/handcheck.tcl.

| Device | ln(I2/I1)/0.01 V | Simulator gm/Id | Difference |
|---|---|---|---|
| nfet_01v8 | 24.9 /V | 24.9 /V | below 0.01 % |
| pfet_01v8 | 22.7 /V | 22.7 /V | below 0.01 % |

## 6. Sizing check

Every OTA inverter sits on the same vbp and vbn, so one unit finger passes the same current in every position. The OTA is therefore built from identical fingers, each designed for the current unit(finger_ua) of leaves/lib/units.tcl, and the finger count of each position is its target current divided by unit(finger_ua). An inverter has as many NMOS as PMOS fingers. The bias loops can only add forward bias, so one finger must pass at most unit(finger_ua) at ff with 0.05 V of forward bias and at least unit(finger_ua) at ss with 0.35 V.

The target currents of one side are listed below.

| Position | Target | In the OTA count |
|---|---|---|
| Main inverter | 1.5 uA | yes |
| Diode-connected load | 1.0 uA | yes |
| Cross-coupled load | 1.0 uA | yes |
| Second stage | 3.0 uA | yes |
| Feedforward inverter | 5.5 uA | yes |
| Replica | 1.5 uA | no (bias) |

The check benches/devices/sizing.tcl reads the unit sizes and unit(finger_ua) from leaves/lib/units.tcl (or LEAF_UNITS, or --units FILE) and the unit-finger probes of the study. The probes must have been simulated at the sizes of that file, or the check fails and asks for a new run. It fails on any of the conditions below, and prints every failure before it exits.

| Condition | Failure |
|---|---|
| unit(finger_ua) | missing, or not a positive number |
| Finger current at ff, FBB = 0.05 V | above unit(finger_ua) |
| Finger current at ss, FBB = 0.35 V | below unit(finger_ua) |
| Finger current against FBB, every corner | not rising |
| FBB at tt for unit(finger_ua) | outside 0 V to 0.40 V |
| Target / unit(finger_ua), every position | not a whole number |
| OTA transistor count | above --cap N |

The ff and ss currents are the simulated probes at 0.05 V and 0.35 V, without scaling or interpolation. A current or a finger count within 1e-9 (relative) of its limit counts as equal to it. For each device the check prints both currents and the margin on each side, unit(finger_ua) over the ff current and the ss current over unit(finger_ua), both of which must be at least 1. The smaller of the two names the binding corner, and the least margin of both devices is printed. The forward bias that one finger needs at tt to pass unit(finger_ua) is interpolated linearly in log(current) between the five tt probes.

The OTA transistor count takes, for each of the five OTA positions, count NMOS and count PMOS fingers on each of the two sides, plus two dummy fingers for each p-side/n-side pair of each device. The five positions therefore add 2 x 2 x 5 = 20 dummy fingers. The replica count is printed but not added.

### 6.1 Unit finger probes

The tables of this subsection give the unit fingers of section 1 at every corner and unit bias. All of them were printed by `make study`.

Table 6.1 gives the unit nfet finger at 27 C.

| Corner | FBB (V) | Id (nA) | gm/Id (1/V) | gds (nS) | cgg (fF) | cgdo (fF) | cgso (fF) | cdb (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00 | 113 | 24.9 | 21.4 | 36.4 | 2.46 | 2.46 | 6.07 |
| tt | 0.05 | 156 | 24.4 | 29.3 | 37.8 | 2.46 | 2.46 | 6.20 |
| tt | 0.20 | 418 | 22.9 | 74.5 | 42.2 | 2.46 | 2.46 | 6.63 |
| tt | 0.35 | 1150 | 21.4 | 185 | 46.8 | 2.46 | 2.46 | 7.18 |
| tt | 0.40 | 1620 | 20.8 | 247 | 48.3 | 2.46 | 2.46 | 7.39 |
| ss | 0.00 | 76.0 | 25.2 | 14.4 | 35.1 | 2.38 | 2.38 | 6.97 |
| ss | 0.05 | 106 | 24.7 | 19.9 | 36.6 | 2.38 | 2.38 | 7.12 |
| ss | 0.20 | 290 | 23.2 | 52.7 | 41.1 | 2.38 | 2.38 | 7.62 |
| ss | 0.35 | 820 | 21.6 | 136 | 45.8 | 2.38 | 2.38 | 8.24 |
| ss | 0.40 | 1170 | 21.1 | 185 | 47.4 | 2.38 | 2.38 | 8.49 |
| ff | 0.00 | 168 | 24.5 | 31.5 | 37.7 | 2.55 | 2.55 | 5.08 |
| ff | 0.05 | 230 | 24.1 | 42.6 | 39.0 | 2.55 | 2.55 | 5.19 |
| ff | 0.20 | 600 | 22.6 | 104 | 43.3 | 2.55 | 2.55 | 5.55 |
| ff | 0.35 | 1610 | 21.0 | 248 | 47.7 | 2.55 | 2.55 | 6.01 |
| ff | 0.40 | 2240 | 20.4 | 327 | 49.2 | 2.55 | 2.55 | 6.19 |

Table 6.2 gives the gate noise of the unit nfet finger at 27 C.

| Corner | FBB (V) | flicker 20 Hz | flicker 1 kHz | flicker 20 kHz | thermal |
|---|---|---|---|---|---|
| tt | 0.00 | 1570 | 304 | 86.3 | 89.2 |
| tt | 0.05 | 1590 | 307 | 87.3 | 76.4 |
| tt | 0.20 | 1620 | 313 | 89.0 | 48.4 |
| tt | 0.35 | 1590 | 307 | 87.2 | 31.4 |
| tt | 0.40 | 1560 | 302 | 85.8 | 27.4 |
| ss | 0.00 | 1550 | 301 | 85.4 | 109 |
| ss | 0.05 | 1570 | 304 | 86.5 | 92.5 |
| ss | 0.20 | 1620 | 313 | 89.0 | 57.4 |
| ss | 0.35 | 1610 | 311 | 88.5 | 36.3 |
| ss | 0.40 | 1590 | 307 | 87.4 | 31.4 |
| ff | 0.00 | 1580 | 306 | 87.1 | 73.6 |
| ff | 0.05 | 1600 | 309 | 87.9 | 63.4 |
| ff | 0.20 | 1610 | 312 | 88.6 | 41.0 |
| ff | 0.35 | 1560 | 302 | 85.7 | 27.4 |
| ff | 0.40 | 1530 | 296 | 84.2 | 24.1 |

Table 6.3 gives the unit pfet finger at 27 C.

| Corner | FBB (V) | Id (nA) | gm/Id (1/V) | gds (nS) | cgg (fF) | cgdo (fF) | cgso (fF) | cdb (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00 | 151 | 20.5 | 20.7 | 49.3 | 2.91 | 2.96 | 18.0 |
| tt | 0.05 | 201 | 19.9 | 27.1 | 51.7 | 2.91 | 2.96 | 18.2 |
| tt | 0.20 | 476 | 18.3 | 61.1 | 59.8 | 2.91 | 2.96 | 19.2 |
| tt | 0.35 | 1180 | 17.2 | 145 | 69.9 | 2.91 | 2.96 | 20.2 |
| tt | 0.40 | 1630 | 16.9 | 198 | 73.7 | 2.91 | 2.96 | 20.6 |
| ss | 0.00 | 108 | 21.3 | 13.9 | 47.5 | 2.83 | 2.87 | 19.1 |
| ss | 0.05 | 145 | 20.6 | 18.3 | 49.8 | 2.83 | 2.87 | 19.4 |
| ss | 0.20 | 353 | 18.8 | 42.1 | 57.7 | 2.83 | 2.87 | 20.4 |
| ss | 0.35 | 890 | 17.5 | 102 | 67.7 | 2.83 | 2.87 | 21.5 |
| ss | 0.40 | 1230 | 17.1 | 139 | 71.5 | 2.83 | 2.87 | 21.9 |
| ff | 0.00 | 209 | 19.8 | 30.6 | 51.3 | 3.00 | 3.05 | 16.7 |
| ff | 0.05 | 275 | 19.3 | 39.7 | 53.7 | 3.00 | 3.05 | 17.0 |
| ff | 0.20 | 639 | 17.9 | 87.9 | 62.0 | 3.00 | 3.05 | 17.8 |
| ff | 0.35 | 1560 | 17.0 | 206 | 72.1 | 3.00 | 3.05 | 18.8 |
| ff | 0.40 | 2150 | 16.8 | 280 | 75.9 | 3.00 | 3.05 | 19.2 |

Table 6.4 gives the gate noise of the unit pfet finger at 27 C.

| Corner | FBB (V) | flicker 20 Hz | flicker 1 kHz | flicker 20 kHz | thermal |
|---|---|---|---|---|---|
| tt | 0.00 | 641 | 90.7 | 20.3 | 53.7 |
| tt | 0.05 | 657 | 93.0 | 20.8 | 46.9 |
| tt | 0.20 | 694 | 98.1 | 21.9 | 31.5 |
| tt | 0.35 | 694 | 98.2 | 22.0 | 21.2 |
| tt | 0.40 | 683 | 96.6 | 21.6 | 18.6 |
| ss | 0.00 | 619 | 87.6 | 19.6 | 63.1 |
| ss | 0.05 | 636 | 90.0 | 20.1 | 54.9 |
| ss | 0.20 | 680 | 96.2 | 21.5 | 36.3 |
| ss | 0.35 | 694 | 98.1 | 21.9 | 24.1 |
| ss | 0.40 | 688 | 97.2 | 21.7 | 21.0 |
| ff | 0.00 | 663 | 93.7 | 21.0 | 45.9 |
| ff | 0.05 | 677 | 95.7 | 21.4 | 40.3 |
| ff | 0.20 | 703 | 99.5 | 22.2 | 27.4 |
| ff | 0.35 | 691 | 97.7 | 21.8 | 18.7 |
| ff | 0.40 | 675 | 95.5 | 21.4 | 16.5 |

One nfet finger passes 0.2299 uA at ff with 0.05 V and 0.8195 uA at ss with 0.35 V, and one pfet finger passes 0.2752 uA and 0.8900 uA. For these sizes unit(finger_ua) can therefore lie from 0.2752 uA to 0.8195 uA. The nfet finger (W = 10 um, L = 1 um) equals the L = 1 um point of the length study. The pfet finger at W = 40 um passes 5.6 % to 8.4 % less current per um than the W = 10 um, L = 0.5 um study points at the same corner and bias, so the wide finger is simulated rather than scaled.

## 7. Unit fingers

The unit fingers of the MOS leaf cells are listed below. The nfet finger in deep
n-well has the size of the nfet finger, so that both serve the same OTA and bias
positions.

| Leaf | Device | W | L | Design current of one finger |
|---|---|---|---|---|
| nfet_finger | nfet_01v8 | 10 um | 1 um | 0.5 uA |
| nfet_dnw_finger | nfet_01v8 in deep n-well | 10 um | 1 um | 0.5 uA |
| pfet_finger | pfet_01v8 | 40 um | 0.5 um | 0.5 uA |

The NMOS length is 1 um because at the trip point the nfet passes as much current
per um at L = 1 um as at L = 0.5 um (41.8 and 38.5 nA/um at tt with 0.2 V of
forward bias, Table 3.1), with twice the gate area for flicker noise and matching
and a lower output conductance (gm/gds of 128 against 89). At L = 2 um the current
falls by a fifth and the finger count rises with it.

The PMOS length is 0.5 um because the pfet at L = 1 um passes 13 times less
current per um than the nfet, so the OTA would need about 7,500 um of PMOS width
and several hundred fingers. At L = 0.5 um the pfet passes 4.7 times more current
per um than at L = 1 um, and a 40 um finger passes about as much as the 10 um
nfet finger over the bias range. The PMOS flicker noise per um2 is 30 % to 40 %
below the NMOS figure, so the short PMOS costs little noise.

The widths follow from the bias window and the transistor count. With a design
current of 0.5 uA per finger every OTA position is a whole number of fingers
(main 3, diode-connected load 2, cross-coupled load 2, second stage 6,
feedforward 11 per side, and 3 for the replica), and an inverter has as many
NMOS as PMOS fingers, so the inverters of one vbn and one vbp trip together. One
nfet finger passes 0.230 uA at ff with 0.05 V of forward bias and 0.820 uA at ss
with 0.35 V, and one pfet finger 0.275 uA and 0.890 uA (Tables 6.1 and 6.3). The
0.5 uA design current therefore leaves a margin of at least 1.64 at both ends of
the window, and it needs about 0.23 V (nfet) and 0.21 V (pfet) of forward bias at
tt. The OTA then holds 116 transistors, dummies counted, against a share of 120 in
the transistor cap of the integrator, which is set in the simulation budget
(doc/sim_budget.md). The count is checked by
`tclsh benches/devices/sizing.tcl build/study --cap 120` in the tests. The OTA as
designed uses wider fingers instead, with one to two fingers for each device
and no dummy transistor, 53 transistors in all against the later cap of 90 for
the whole integrator (doc/ota.md section 2, doc/sim_budget.md section 8.5).

Two figures of the plan move with these devices. The inverter gm/Id at the tt
bias is 22.9 + 18.3 = 41.2 /V and not 46 /V, so 5.5 uA per feedforward inverter
gives gmff of about 227 uS and a unity-gain frequency of about
1.1 gmff / (2 pi 7 pF) = 5.7 MHz, above the 4 MHz limit and below the 6 MHz
target. The flicker noise of a main inverter of three unit fingers of each kind
is about 550 nV/rtHz at 20 Hz at the input (Tables 6.2 and 6.4, weighted by the
gm of each device), or 6.4 uVrms over 20 Hz to 20 kHz, which uses most of the
8.4 uVrms allowance of one side before the loads are counted. The main and load
inverters will therefore need a longer leaf than the unit finger, which the OTA
adds as a further unit length.

## 8. Resistor segments

Every resistor of the integrator is drawn as few, long
sky130_fd_pr__res_xhigh_po_0p69 devices, because the kit model evaluates a
voltage-dependent body resistor in every device at every Newton iteration
(doc/sim_budget.md). The tap segment is one DAC tap, and the sense segment is
half of a 500 kOhm sense resistor. Each is a leaf of its own, drawn straight
with a contact head at each end, and each has a dummy with its heads tied on
metal1 for the end of an array. Magic extracts a body 0.16 um longer than
drawn. The segments are listed below.

| Leaf | Use | Kit length | Drawn body | Value at tt | Dummy |
|---|---|---|---|---|---|
| res_tap_segment | one DAC tap, and one sixth of R1 | 93.41 um | 93.25 um | 294.6 kOhm | res_tap_dummy |
| res_sense_segment | half of a sense resistor | 79.27 um | 79.11 um | 250.0 kOhm | res_sense_dummy |

The leaves res_tap_unit and res_sense_unit are the same segments without the
substrate tap, for the resistor-array tiler (doc/tilers.md section 4).

The width was chosen from the kit's matching figure. The model scales the body
by 1 + 4.64 % um / sqrt(w l) times a unit Gaussian, so the sigma of one
segment falls with the square root of its area, while its length, area and
plate capacitance grow with the width for the same value. Table 8.1 gives the
tap segment at the four widths of the kit, computed by hand from the model, with
the plate capacitance scaled from the 1.3 fF of the 0.35 um tap.

| Width | Kit length | Sigma of one tap | Sigma of R1 (six in parallel) | Body area | Plate capacitance |
|---|---|---|---|---|---|
| 0.35 um | 39.97 um | 1.24 % | 0.51 % | 12 um2 | 1.3 fF |
| 0.69 um | 93.41 um | 0.58 % | 0.24 % | 60 um2 | 6.4 fF |
| 1.41 um | 199.41 um | 0.28 % | 0.11 % | 273 um2 | 29 fF |
| 2.85 um | 411.49 um | 0.14 % | 0.06 % | 1155 um2 | 122 fF |

With a one-bit DAC every resistor error is linear in the bit stream, so the
mismatch of a tap changes one FIR coefficient, and the mismatch between the p
and n sides gives an offset and a gain error. The 0.69 um width holds one
segment to 0.58 % sigma, R1 to 0.24 % and the p-to-n difference of R1 to
0.33 %, at a fifth of the plate capacitance of the 1.41 um width. It is also
the narrowest width without the kit's current-crowding term. A sense resistor
of two segments has 0.44 % sigma.

The figures of sections 8 to 10 are printed by `make passives`, which runs
`bash benches/passives/run.sh build/passives`, here at commit 32393a6. The run
script takes the extracted netlists from `signoff extract
signoff/integrator.toml` and simulates them with ngspice at the five sign-off
corners, all at 27 C and 1.2 V. The model header of a corner holds the .param
and .include lines of the .lib section of its transistor corner in
sky130.lib.spice, with the nominal resistor and capacitor files replaced by the
low or high ones and the paths resolved, and it is written into the run folder.
The run fails on a missing netlist, an ngspice error or a missing or unreadable
figure, and the checks are made by benches/passives/check.tcl on the printed
figures.

The hand figure is the kit equation of the segment, whose current-crowding
term is zero at w = 0.69 um.

    R      = 2 rhead + rbody
    weff   = w - 0.056 um,  leff = l - 0.0592 um
    rhead  = 188.2 Ohm um / (weff + 1.41 um) x head factor
    rbody  = rs leff / weff

The kit parameters of each resistor corner are listed below.

| Resistor corner | Sign-off corners | rs | Head factor |
|---|---|---|---|
| nominal | tt | 2000 Ohm/sq | 1.000 |
| high | ss_rchigh, ff_rchigh | 2300 Ohm/sq | 1.125 |
| low | ss_rclow, ff_rclow | 1700 Ohm/sq | 0.875 |

The simulated segment is an operating point of the extracted cell with 1 mV
across it, the r1 end at 0.4495 V as on the virtual ground and the substrate at
0 V. Table 8.2 gives both segments at the three resistor corners, as printed by
`make passives`. The ss and ff corners with the same resistor files give the
same figures, because the transistor corner does not move the segments.

| Resistor corner | Tap, hand | Tap, simulated | Difference | Against 294.6 kOhm | Sense, hand | Sense, simulated | Difference | Against 250 kOhm |
|---|---|---|---|---|---|---|---|---|
| nominal (tt) | 294.666 kOhm | 294.596 kOhm | -0.024 % | -0.001 % | 250.060 kOhm | 250.001 kOhm | -0.024 % | +0.000 % |
| high (ss_rchigh, ff_rchigh) | 338.861 kOhm | 338.781 kOhm | -0.024 % | +15.00 % | 287.565 kOhm | 287.497 kOhm | -0.024 % | +15.00 % |
| low (ss_rclow, ff_rclow) | 250.471 kOhm | 250.411 kOhm | -0.024 % | -15.00 % | 212.556 kOhm | 212.505 kOhm | -0.024 % | -15.00 % |

At tt each hand figure must stay within 1 % of its target and each simulated
segment within 1 % of its hand figure. The hand figure leaves out the
substrate term of the kit model, which lowers the body by 0.024 % with the
r1 end 0.45 V above the substrate, and the lengths were set so that the
simulated segments meet 294.6 kOhm and 250.0 kOhm at that bias.

## 9. MiM tile

The mim_tile leaf is one sky130_fd_pr__cap_mim_m3_1 of w = l = 15.805 um. The
two cap1 capacitors take 30 tiles each, for cap1 = 15.27 pF. The hand figure is
the kit model, C = ca (w + dw)^2 with a square tile. Its parameters are listed
below for each capacitor corner.

| Capacitor corner | Sign-off corners | ca | dw |
|---|---|---|---|
| nominal | tt | 2.00 fF/um2 | 0.150 um |
| high | ss_rchigh, ff_rchigh | 2.23 fF/um2 | 0.245 um |
| low | ss_rclow, ff_rclow | 1.78 fF/um2 | 0.055 um |

The tile extracted by `make passives`
holds the kit device and three wiring capacitors, which are listed below. The extracted tile ties the substrate to ground inside the cell,
because the leaf has no substrate port.

| Element | Between | Value |
|---|---|---|
| X0 | top, bot | cap_mim_m3_1, w = l = 15.805 um |
| Cw0 | bot, top | 2.83 fF |
| Cw1 | bot, substrate | 5.84 fF |
| Cw2 | top, substrate | 0.81 fF |

The tile is simulated in an AC analysis at 1 kHz. Each plate is driven in turn
while the other is held at 0 V, and the capacitance is the current into the
held plate over 2 pi f. The tile figure is therefore the plate-to-plate
capacitance, the device with Cw0, and the plate-to-substrate parts are
printed apart. Table 9.1 gives the tile and 30 tiles at every sign-off corner,
as printed by `make passives`.

| Corner | Tile, hand | Tile, simulated | Difference | 30 tiles, simulated | Against cap1 = 15.27 pF |
|---|---|---|---|---|---|
| tt | 509.124 fF | 511.956 fF | +0.56 % | 15.359 pF | +0.58 % |
| ss_rchigh | 574.454 fF | 577.285 fF | +0.49 % | 17.319 pF | +13.42 % |
| ff_rclow | 447.740 fF | 450.572 fF | +0.63 % | 13.517 pF | -11.48 % |
| ss_rclow | 447.740 fF | 450.572 fF | +0.63 % | 13.517 pF | -11.48 % |
| ff_rchigh | 574.454 fF | 577.285 fF | +0.49 % | 17.319 pF | +13.42 % |

At tt the simulated tile must stay within 2 % of the hand figure. It exceeds
the hand figure by exactly Cw0, so 30 tiles give 15.36 pF against the 15.27 pF
of 30 hand tiles. The run printed 0.81 fF from the top plate and 5.84 fF from
the bottom plate to the substrate at every corner.

## 10. DAC driver fingers

Each DAC tap is driven by an inverter between vrefp (0.90 V) and vrefn (0 V),
built from the nfet_short (W = 2 um) and pfet_short (W = 20 um) leaves, both
single fingers at L = 0.15 um without dummies, because their matching does not
enter the loop and 24 drivers with dummies would cost 48 more transistors. The
on-resistance of a driver must stay below 1 % of its tap at ss with low
resistors, where the tap is lowest and the transistors weakest. The PMOS n-well
of the drivers sits on vrefp. The bias of each finger is listed below.

| Quantity | pfet_short | nfet_short |
|---|---|---|
| Source | vrefp = 0.90 V | 0 V |
| Gate | 0 V | 1.2 V |
| Drain | 0.895 V | 5 mV |
| Well | vrefp = 0.90 V, or vdd = 1.2 V for the comparison | 0 V |
| Corner | ss_rclow, 27 C | ss_rclow, 27 C |

The on-resistance is the 5 mV drop over the drain current of the extracted
finger, and the tap is the simulated tap segment of Table 8.2 at ss_rclow,
250.411 kOhm. Table 10.1 gives the fingers at ss_rclow, as printed by
`make passives`, with the plan's hand figure of about 50 kOhm um for the PMOS
with its n-well on vdd.

| Finger | Well | On-resistance, hand | On-resistance, simulated | Times W | Share of the tap | Check |
|---|---|---|---|---|---|---|
| pfet_short | vrefp | | 2008.7 Ohm | 40.2 kOhm um | 0.802 % | at most 1 %, passes |
| pfet_short | vdd | 2500 Ohm | 3910.7 Ohm | 78.2 kOhm um | 1.56 % | within 25 % of the hand figure, fails at +56.4 % |
| nfet_short | p-substrate | | 806.2 Ohm | 1.61 kOhm um | 0.322 % | at most 1 %, passes |

The PMOS with its n-well on vrefp meets the 1 % limit of 2504 Ohm with a margin
of 20 %, and the NMOS with a factor of three. A first size of 16 um met it with
0.2 % of margin only (0.998 % of the tap). The PMOS with its n-well on vdd
measures 56 % above the plan's hand figure, so that comparison fails and stays
as a listed miss of the tests. A driver with its n-well on vdd would need
about 31 um of PMOS for 1 % of the tap, and not the 20 um of the plan.

## 11. Low-threshold devices

The rival design of the first integrator builds its core inverters from
nfet_01v8_lvt in deep n-well and pfet_01v8_lvt, with the OTA current set by
a header rather than by the thresholds. This section gives both devices at
the unit finger sizes of section 7 over the temperature and supply crossings
of doc/crossings.md, with the tt run at 27 C as reference. Both unit lengths
lie above the smallest length of the lvt models (0.15 um for nfet_01v8_lvt
and 0.35 um for pfet_01v8_lvt), so the lengths of the standard study are kept.
As in section 3, 1 um and 0.5 um lie on bin edges and ngspice takes one of the
two bins.

The bias of each device is listed below.

| Quantity | nfet_01v8_lvt | pfet_01v8_lvt |
|---|---|---|
| Size | W = 10 um, L = 1 um | W = 40 um, L = 0.5 um |
| Gate and drain | trip voltage Vtrip | trip voltage Vtrip |
| Source | 0 V | vdd |
| Well | 0 V (p-well in deep n-well) | vdd (n-well) |
| Well for the junction figures | +0.3 V | vdd - 0.3 V |
| Drain and source regions | AD = AS = 0.36 W, PD = PS = 2 (W + 0.36 um) | same |

The trip voltage is the operating point of an inverter of one unit finger of
each kind with its input tied to its output and both wells on their sources.
A voltage-controlled source copies it onto the gate and drain of each probe,
so the probe passes the inverter current with VDS equal to VGS. The probes
are those of section 2, with a zero-volt sense source and a CCVS for .noise.
Like the standard study, the nfet probe has no deep n-well terminal, because
the kit's nfet_01v8_lvt has none. The p-well to deep n-well junction is given
separately.

The figures are defined below.

| Figure | Source |
|---|---|
| Id per um | instance id over W at the trip point |
| gm/Id | instance gm over id at the trip point |
| Flicker noise | .noise contribution 1overf at 1 kHz over the gain gm, squared, times W L (V2 um2/Hz) |
| Junction current, BSIM4 | instance ibs + ibd of a probe with 0.3 V of forward bias on the well, over W |
| Junction current, kit diode | sky130_fd_pr__diode_pw2nd_05v5_lvt (nfet) or sky130_fd_pr__diode_pd2nw_05v5_lvt (pfet) on the source area and perimeter at 0.3 V forward, over W |
| p-well to deep n-well | sky130_fd_pr__model__parasitic__diode_pw2dn of 1 um2 at 0.3 V forward |

The forward-biased junction of either well is the one between the well and
the source and drain regions of the device. The BSIM4 card of each lvt model
describes it with jss, jsws and njs, and the kit's standalone diodes carry the
same parameters. The p-well to deep n-well diode of the kit is reverse biased
in the OTA, because the deep n-well sits on vdd. Its figure at 0.3 V forward
is given for scale only. Its reverse current and its perimeter term are not
given, because gmin swamps the first and ngspice 45 reads the second as zero
for perim=1. The kit holds no n-well to substrate diode, and that junction is
reverse biased as well.

### 11.1 Trip point

Table 11.1 gives the trip voltage and each device at its trip point, as
printed by the study. The standard devices of Tables 3.1 and 3.4 (L = 1 um
nfet and L = 0.5 um pfet, no forward bias) are listed at tt and 27 C, where
the existing study has them. Note that they are at VGS = 0.45 V and
VSG = 0.75 V, not at a trip point of their own.

| Crossing | Vtrip (V) | nfet_lvt Id (nA/um) | nfet_lvt gm/Id (1/V) | pfet_lvt Id (nA/um) | pfet_lvt gm/Id (1/V) |
|---|---|---|---|---|---|
| tt_27c_1v2 | 0.658 | 4740 | 9.97 | 1180 | 10.9 |
| ss_m40c_1v14 | 0.552 | 339 | 24.2 | 84.9 | 19.4 |
| ss_m40c_1v26 | 0.608 | 1170 | 19.2 | 291 | 17.4 |
| ff_85c_1v14 | 0.703 | 8910 | 6.50 | 2230 | 7.47 |
| ff_85c_1v26 | 0.770 | 13200 | 5.24 | 3300 | 6.45 |
| tt_m40c_1v2 | 0.611 | 1830 | 17.0 | 458 | 16.1 |
| tt_85c_1v2 | 0.702 | 7500 | 7.05 | 1880 | 8.32 |
| standard devices, tt_27c_1v2 | | 11.3 | 24.9 | 4.11 | 20.3 |

The pfet_lvt finger is four times as wide as the nfet_lvt finger and passes
the same current, so its figure per um is a quarter of the nfet figure. With
both wells on their sources the inverter of two unit fingers passes 47 uA at
tt and 27 C, about 95 times the 0.5 uA design current of a standard finger,
and its current spans 39 times over the crossings. The low-threshold
inverter therefore cannot set its own current at the supply, and its current
must come from the header. Only the cold crossings leave the devices near
weak inversion (gm/Id of 17 /V to 24 /V). At 85 C the trip point lies at
0.70 V to 0.77 V and gm/Id falls to 5 /V to 8 /V.

### 11.2 Flicker noise

Table 11.2 gives the flicker noise at 1 kHz, referred to the gate and
multiplied by the gate area, so that the density of a device is the table
value divided by W L. The standard devices are the 1 kHz figures of Tables 4.1
and 4.4, squared.

| Crossing | nfet_lvt (V2 um2/Hz) | pfet_lvt (V2 um2/Hz) |
|---|---|---|
| tt_27c_1v2 | 1.93e-13 | 9.52e-14 |
| ss_m40c_1v14 | 3.66e-14 | 1.16e-13 |
| ss_m40c_1v26 | 5.43e-14 | 1.07e-13 |
| ff_85c_1v14 | 4.49e-13 | 8.45e-14 |
| ff_85c_1v26 | 6.96e-13 | 8.71e-14 |
| tt_m40c_1v2 | 6.84e-14 | 9.71e-14 |
| tt_85c_1v2 | 3.79e-13 | 9.28e-14 |
| standard devices, tt_27c_1v2 | 9.22e-13 | 1.67e-13 |

The nfet_lvt figure rises with the inversion level, by 19 times from the
coldest to the hottest crossing, while the pfet_lvt figure stays between
8.5e-14 and 1.2e-13 V2 um2/Hz. At tt and 27 C the low-threshold devices show 4.8
(nfet) and 1.8 (pfet) times less flicker noise per um2 than the standard
devices, though at a different bias.

### 11.3 Well junctions

Table 11.3 gives the junction current at 85 C with 0.3 V of forward bias on
the well, with the gate and drain at the trip voltage. The existing study
gives no junction figure for the standard devices.

| Crossing | nfet_lvt BSIM4 (pA/um) | nfet_lvt kit diode (pA/um) | pfet_lvt BSIM4 (pA/um) | pfet_lvt kit diode (pA/um) | pw2dn at 0.3 V forward (pA/um2) |
|---|---|---|---|---|---|
| ff_85c_1v14 | 899 | 1810 | 63.7 | 418 | 112 |
| ff_85c_1v26 | 892 | 1810 | 63.3 | 418 | 112 |
| tt_85c_1v2 | 902 | 1810 | 63.8 | 418 | 112 |

One nfet_lvt finger therefore draws about 9.0 nA from its p-well and one
pfet_lvt finger about 2.5 nA from its n-well, by the BSIM4 card. The kit
diodes read 2.0 (nfet) and 6.6 (pfet) times more. Part of the difference is
the perimeter, because BSIM4 with permod = 1 leaves the gate edge out of PS
while the diode takes the whole perimeter, and the rest is the temperature
law, because the BSIM4 card and the diode model scale the saturation current
with different band-gap equations. The benches simulate the BSIM4 junctions,
so the first figure is the one the bias loops see, and the diode figure is an
upper bound.

### 11.4 Hand check

The weak-inversion slope n is found twice at tt, 27 C and 1.2 V, with
VDS = 0.6 V and no forward bias. The first is the current per decade of gate
voltage from two probes 0.1 V apart, n = (dVgs / dlog10 Id) / (2.3 kT/q). The
second is the simulator's gm/Id of a probe halfway between them,
n = 1 / ((gm/Id) kT/q). The check fails when the two differ by more than 10 %.
The results below were printed by the study.

| Device | VGS (V) | mV per decade | n from the slope | n from gm/Id | Ratio |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.10 to 0.20 | 76.9 | 1.291 | 1.290 | 1.001 |
| pfet_01v8_lvt | 0.05 to 0.15 | 88.1 | 1.480 | 1.476 | 1.003 |

### 11.5 Commands

The study is run with the commands below. Every ngspice run uses one thread,
and the seven crossings took 37 s on one core. The tables of this section
were printed on a work tree at commit addafd5, before the study files were
committed, with the unit sizes of leaves/lib/units.tcl.

| Command | Function |
|---|---|
| `tclsh benches/devices/lvt.tcl run build/study_lvt` | runs benches/devices/lvt.spice at every crossing, then prints the figures and the hand check |
| `tclsh benches/devices/lvt.tcl report build/study_lvt` | prints the figures and the hand check of an earlier run |
| `bash tests/run.sh test_lvt_study` | tests of the run, the reader and the hand check |

Each crossing folder holds the deck, its corner, crossing and unit-size
includes, and ngspice.log, whose "name = value" lines are read. The report
fails on a missing log, a missing or unreadable figure, a run without its
end line and a failed hand check.

Not run: the lvt devices with forward bias other than the 0.3 V junction
probes, the ss and ff corners at 27 C, the mismatch samples, the capacitances
and output conductance, the thermal noise, the standard devices at the trip
point of their own inverter, and any layout or extracted netlist of an lvt
leaf.
