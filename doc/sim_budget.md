# First integrator: simulation budget

The plan now draws every resistor of the integrator as a long
res_xhigh_po_0p69 device, 32 kit resistor devices in all, dummies included.
Sections 1 to 7 hold the measurements of the first plan with 378 short
segments, made with the benches of commit 69890d4. Section 8 holds those of the
present plan.

## 1. Timing netlist

The modulator bench runs the extracted integrator for about 8,700 clocks at
Fs = 4 MHz at each of five corners, and once more on the halved-cap1 fault.
Its cost was measured before any array is drawn, on a synthetic netlist that
benches/timing/netlist.tcl writes for a chosen count N of transistors. The
netlist holds the planned count of every other device kind, its inverters sit
near the 0.45 V trip point in weak inversion, and its integrator moves at every
clock. The electrical circuit is the same at every N, because each inverter
group keeps its total width and is only split into more or fewer fingers.

The contents for a count of N transistors are listed below.

| Part | Devices | Content |
|---|---|---|
| OTA inverters | N - 34 - dummies, half on each side | main, diode, cross-coupled, second-stage, feedforward and two common-mode load inverters per side, nfet_01v8 and pfet_01v8, L = 1 um in the first stage and 0.5 um after it |
| Bias and common-mode feedback | 10 | replica loop that sets the PMOS n-well (vbp) from the 200 nA reference, five-transistor CMFB amplifier driving the NMOS p-well (vbn) |
| DAC drivers | 24 | 12 inverters of L = 0.15 um (pfet 12 um, nfet 2 um) between vrefp and vrefn |
| Dummies | N/10, rounded, plus one where the sides would differ | gate, drain and source on one OTA net |
| Resistor segments | 378 | res_xhigh_po_0p35, l = 1.693 um, 12.27 kOhm (R1 2 x 4, taps 12 x 24, sense 2 x 41) |
| MiM tiles | 100 | cap_mim_m3_1 of 15.8 um square, 30 in parallel for each cap1 (15.27 pF) and 40 tied to vss |
| Parasitic capacitors | 3 N | 1 fF to 5 fF, drain to gate, drain to substrate and gate to the previous drain |

The testbench benches/timing/timing.sp ramps every supply and reference from
zero over 2 us, and the transient starts from the unpowered circuit without uic.
The input carries the bin-11 tone (5.371 kHz) at -6.02 dBFS and 0.17 mV rms of
white noise on each side with a new sample every 62.5 ns. The twelve tap bits
come from a fixed pattern with 2 ns edges that start 5 ns after each clock, and
each output is loaded with 6 pF in parallel with 200 kOhm to vcm. The transient
uses a maximum step of 6.25 ns (40 points per clock), one thread, the default
tolerances and the default solver of ngspice 45 (Sparse 1.3).

The operating point over the second half of a 256-clock run at N = 180 is listed
below, from the rows with kit segments of the run of section 2.

| Corner | Supply current | vrefp current | Differential output | Output common mode | vbn | vbp |
|---|---|---|---|---|---|---|
| tt | 37.6 uA | 9.4 uA | -0.43 V to -0.05 V | 0.433 V to 0.463 V | 0.17 V | 0.88 V |
| ss | 33.8 uA | 9.4 uA | -0.44 V to -0.06 V | 0.434 V to 0.463 V | 0.21 V | 0.86 V |
| ff | 41.5 uA | 9.4 uA | -0.43 V to -0.04 V | 0.434 V to 0.462 V | 0.14 V | 0.91 V |

## 2. Measured cost

Each case is run for 256 and for 64 clocks, two ngspice runs at a time on this
machine. The CPU time is the transient analysis time of `rusage all`, and the
model load adds 3 s to 5 s per run. The steady cost of a clock is the
difference of the two runs divided by 192 clocks, which counts the supply ramp
and the settling of the bias loops once. The full run is the 256-clock time
plus 8,444 steady clocks.

The segments were run twice, once with the kit model and once with a linear
copy (timing_segment in netlist.tcl) that keeps the zero-volt resistance with
its corner parameters and the two plate capacitors of the kit model but drops
the voltage coefficient. The benches of commit 69890d4 made every figure of this datasheet, at 27 C and 1.2 V. The figures below come from one invocation,
`bash benches/timing/run.sh 400:tt 250:tt 180:tt 100:tt 180:ss 180:ff 180:tt:kit:quiet 100:tt:linear 180:tt:linear 250:tt:linear 400:tt:linear 180:ss:linear 180:ff:linear 180:tt:linear:quiet`.
The column "it/pt" is Newton iterations per accepted point, and points per clock
and seconds per clock are steady values.

| N | Corner | Segments | Input noise | CPU s | Points | Accepted | Rejected | Iterations | it/pt | ms/it | Points/clock | s/clock | Full run, min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 100 | tt | kit    | on  | 274.5 | 16555 | 16304 | 251 | 44401 | 2.72 | 6.181 | 63.8 | 1.028 | 149.2 |
| 180 | tt | kit    | on  | 320.8 | 16474 | 16223 | 251 | 44069 | 2.72 | 7.280 | 63.4 | 1.316 | 190.5 |
| 250 | tt | kit    | on  | 344.5 | 16445 | 16194 | 251 | 44317 | 2.74 | 7.773 | 63.3 | 1.319 | 191.4 |
| 400 | tt | kit    | on  | 439.6 | 16471 | 16219 | 252 | 44530 | 2.75 | 9.872 | 63.1 | 1.693 | 245.6 |
| 180 | ss | kit    | on  | 375.4 | 16378 | 16359 |  19 | 44912 | 2.75 | 8.358 | 64.0 | 1.514 | 219.3 |
| 180 | ff | kit    | on  | 365.5 | 17443 | 16556 | 887 | 45340 | 2.74 | 8.060 | 64.7 | 1.502 | 217.4 |
| 180 | tt | kit    | off | 341.4 | 13297 | 13047 | 250 | 42544 | 3.26 | 8.024 | 51.0 | 1.345 | 194.9 |
| 100 | tt | linear | on  |  15.1 | 16555 | 16304 | 251 | 44397 | 2.72 | 0.340 | 63.8 | 0.056 |   8.1 |
| 180 | tt | linear | on  |  23.8 | 16474 | 16223 | 251 | 44065 | 2.72 | 0.541 | 63.4 | 0.094 |  13.7 |
| 250 | tt | linear | on  |  33.5 | 16448 | 16197 | 251 | 44323 | 2.74 | 0.757 | 63.3 | 0.129 |  18.7 |
| 400 | tt | linear | on  |  54.7 | 16472 | 16220 | 252 | 44532 | 2.75 | 1.229 | 63.1 | 0.212 |  30.8 |
| 180 | ss | linear | on  |  22.7 | 16378 | 16359 |  19 | 44908 | 2.75 | 0.505 | 64.0 | 0.084 |  12.1 |
| 180 | ff | linear | on  |  26.0 | 17443 | 16556 | 887 | 45336 | 2.74 | 0.574 | 64.7 | 0.101 |  14.7 |
| 180 | tt | linear | off |  24.2 | 13297 | 13047 | 250 | 42544 | 3.26 | 0.570 | 51.0 | 0.092 |  13.3 |

The two segment models give the same waveforms to within 0.11 mV of
differential output over the 256 clocks at N = 180 and tt (waves.txt of both
runs), and the same operating point within 0.01 uA and 1 mV.

## 3. Cost per Newton iteration

The CPU time of one case varied by up to 43 % between repeats on this machine
(0.514 ms to 0.734 ms per iteration at N = 180), with the same iteration count.
The cases with linear segments were therefore repeated, three times as
`TIMING_RUNS=build/runs/timing/scratch/seriesK bash benches/timing/run.sh 100:tt:linear 180:tt:linear 250:tt:linear 400:tt:linear 180:ss:linear 180:ff:linear`
(K = 1 to 3) and twice with one run at a time as
`TIMING_RUNS=build/runs/timing/scratch/repeatK bash benches/timing/run.sh --jobs 1 180:tt:linear 400:tt:linear`
(K = 1 and 2). The spread, with the run of section 2 included, is listed below.

| N | Corner | Runs | ms/it, median | ms/it, least | ms/it, greatest | Full run, median | Full run, greatest |
|---|---|---|---|---|---|---|---|
| 100 | tt | 4 | 0.334 | 0.310 | 0.355 |  8.2 min |  9.2 min |
| 180 | tt | 6 | 0.599 | 0.514 | 0.734 | 15.4 min | 20.0 min |
| 250 | tt | 4 | 0.746 | 0.729 | 0.881 | 18.9 min | 20.6 min |
| 400 | tt | 6 | 1.347 | 1.229 | 1.593 | 34.1 min | 40.1 min |
| 180 | ss | 4 | 0.546 | 0.505 | 0.556 | 12.2 min | 14.0 min |
| 180 | ff | 4 | 0.606 | 0.544 | 0.726 | 14.7 min | 17.5 min |

With linear segments the cost of an iteration is 3.3 us per transistor, fitted
through the medians at tt. The fixed part of the passives is below what the
spread resolves (a free fit gives -0.02 ms). The BSIM4 model adds five matrix
equations per transistor (1,328 equations at N = 180 and 2,428 at N = 400), and
the device load takes about two thirds of the CPU time.

The kit segments add 5.8 ms (N = 100) to 8.6 ms (N = 400) per iteration in the
run of section 2, which is 15 us to 23 us per segment or five to seven
transistors each. Their body resistor is a behavioural expression in the kit
model, evaluated at every iteration. A repeat at N = 180
(`TIMING_RUNS=build/runs/timing/scratch/kitrepeat bash benches/timing/run.sh 180:tt 180:ss`)
gave 9.2 ms per iteration at tt and at ss. The gap between tt and ss in
section 2 is the spread of the machine, not the corner.

## 4. Time points and iterations

The iteration count hardly depends on N or the corner. A steady clock takes
63 to 64 accepted points and 172 to 176 Newton iterations, 2.72 to 2.75 for
each accepted point. Of the points, 40 come from the maximum step, about 10
from the tap edges and about 13 from the noise steps. Without input noise a
clock takes 50 points but 166 iterations, and the noise steps cost 4 % of the
iterations.

Rejected points are about one per clock at tt, 0.08 at ss and 3.4 at ff. The
ff corner takes 2 % more iterations than tt and is the slowest corner by
iterations. The corners differ in CPU time by less than the spread of
section 3.

## 5. Transistor cap

A full run takes 8,700 x 174 = 1.51 million Newton iterations, against 0.70 to
1.04 million in the review case (348,000 points at two or three iterations). At 3.3 us per transistor
it costs 0.083 min per transistor, and a run ends within 8 minutes up to about
96 transistors at the median speed. Allowing 25 % for the spread of section 3
and 2 % for the iterations of ff, the count that keeps every corner within
8 minutes on one core is about 75 transistors, dummies and DAC drivers
included. This holds only with linear segments. The 378 kit segments alone add
5.8 ms to 8.6 ms per iteration, or 150 to 220 minutes per run. With the kit
model no transistor count meets the bound.

The reviewer's case holds. At 400 transistors a run takes 31 to 40 minutes with
linear segments and 246 minutes with the kit segments, against 8 minutes. The
proposed cap of 180 also misses, with 13 to 20 minutes, because a clock takes
about 174 iterations rather than the 80 to 120 of the case. The measured cap of
about 75 transistors leaves about 43 for the OTA, the bias and the CMFB once the
DAC drivers and the dummies are counted. This is fewer than the wide unit fingers
of the OTA plan need. The bound, the bench or the layout plan must change.

## 6. CI time

CI runs the five corners and the halved-cap1 fault, six modulator runs, on two
cores, which is three rounds of the slowest run. The other benches (ota_ac,
ota_offset, cm_loop, startup, integ and noise), the layout build and the
sign-off checks are given a rough allowance of 20 minutes on the two cores
until they are measured. The totals below take the slowest run as the greatest
repeat of section 3, or the median plus 25 % where only the fit is available,
with linear segments except in the last row.

| N | Segments | Slowest run | Three rounds | With allowance | Within 60 min |
|---|---|---|---|---|---|
| 75  | linear | 7.8 min   | 23 min    | 43 min    | yes |
| 100 | linear | 9.2 min   | 28 min    | 48 min    | yes |
| 130 | linear | 13.5 min  | 41 min    | 61 min    | no, at the limit |
| 180 | linear | 20.0 min  | 60 min    | 80 min    | no |
| 400 | linear | 40.1 min  | 120 min   | 140 min   | no |
| 180 | kit    | 231 min   | 692 min   | 712 min   | no |

The 8-minute bound is the stricter limit. A cap of about 125 transistors would
fit the 60-minute CI with linear segments if each run were allowed about
13 minutes.

## 7. Hazards

The kit model of res_xhigh_po makes the segments the dominant cost of the
modulator bench. A linear stand-in for the modulator rows drops the voltage and
temperature coefficients of the resistors. Its effect on thd_db and sndr_db
must be shown against the kit model before it is adopted.

Input noise from ngspice trnoise sources stopped ngspice 45 with "timestep too
small" (trouble with node vcm#branch) where a 62.5 ns noise step met a tap edge
at 250 ns, and in another run where it met the stop time at 4 us. The timing
bench therefore writes the noise as PWL samples and starts the tap edges 5 ns
after the clock. The modulator bench must avoid the same coincidence.

KLU is compiled into this ngspice but is not its default. With `option klu`
added to the control block of timing.sp, N = 400 with linear segments at tt
took 55.4 s against 62.2 s with Sparse 1.3 in the same pair of runs, with the
same iteration count.

## 8. Long resistor units

### 8.1 Netlist

The timing netlist of commit 5347885 follows the present plan. It reads the
unit lengths and the model from leaves/lib/res.tcl and the tile side from
leaves/lib/mim.tcl, and it stops when a value is missing or is not a positive
number. The parts that changed from section 1 are listed below. The OTA, bias,
CMFB, dummy transistors and parasitic capacitors are as in section 1.

| Part | Devices | Content |
|---|---|---|
| DAC drivers | 24 | 12 inverters of L = 0.15 um, pfet 20 um with its n-well on vrefp, nfet 2 um |
| DAC array | 26 | res_xhigh_po_0p69, l = 93.41 um (294.7 kOhm at tt), one unit for each tap, six units in parallel for each R1, one dummy at each end |
| Sense array | 6 | res_xhigh_po_0p69, l = 79.27 um, two units in series for each side, one dummy at each end |
| MiM tiles | 102 | cap_mim_m3_1 of 15.805 um square, 30 in parallel for each cap1 and 42 tied to vss |

Every unit has its r0 end on the driven net (input, driver or output), the
same way round on both sides. A dummy has r0, r1 and its substrate on vss. The
linear copy of the resistor (timing_segment) takes the kit formula for the
width of res(width), which has no current-crowding term from 0.69 um up. It
reads within 0.1 % of the kit unit at tt, ll and hh (test timing_linear_*).

### 8.2 Step and input forms

The testbench takes a maximum step and one of four input forms for each case
(`N:CORNER:MODEL:INPUT:STEP` in run.sh). The settings are listed below.

| Setting | Value | Meaning |
|---|---|---|
| STEP | free | no maximum step, `set nostepsizelimit` and no tmax on the tran line |
| STEP | limited | maximum step of 6.25 ns |
| INPUT | fine | PWL noise with a Gaussian sample every 62.5 ns, 0.17 mV rms |
| INPUT | clock | PWL noise with one sample a clock at mid-clock, 85 uV rms |
| INPUT | trnoise | ngspice trnoise with a 250 ns step, 85 uV rms, clock, tap edges and stop time half a clock after the noise grid |
| INPUT | quiet | no noise |

The rms of a sample goes with the square root of the sample rate, so every
form has the in-band density of the fine form. Noise is interpolated linearly
between samples in all three forms. Without a maximum step ngspice still limits
the step to a fiftieth of the run, which is above a clock for runs of 64 clocks
and more.

The outputs at the clock instants are taken from the written waves by linear
interpolation between the two nearest time points (clocks.tcl). A case with a
free step is compared with the same case at 6.25 ns when both are in one
invocation (compare.tcl), and the largest differences of the differential
output and of the output common mode over all 256 clocks are given.

### 8.3 Measured cost

The figures of this section were made in a tree that holds benches/timing
and leaves/lib of commit 5347885 (git archive), at 27 C, 1.2 V and nominal
passives, one thread for each run and two runs at a time. The other cores of
the machine were in use by other work (load average 1 to 3 on 8 cores). The
four invocations ran in this order, with K = 1 and then K = 2:

```
TIMING_RUNS=build/runs/timing/newplan/repeatK bash benches/timing/run.sh 120:tt 120:ss 120:ff 120:tt:kit:clock:limited 120:ss:kit:clock:limited 120:ff:kit:clock:limited 120:tt:kit:trnoise 120:tt:kit:fine 120:tt:kit:fine:limited
TIMING_RUNS=build/runs/timing/newplan/capK bash benches/timing/run.sh 100:tt 100:ss 100:ff 90:tt 90:ss 90:ff 80:tt 80:ss 80:ff
```

Each case runs 256 and 64 clocks. Iterations a clock and the full run of
8,700 clocks are taken from the difference of the two, as in section 2, and the
model load of about 4 s is not included. The results at N = 120 are listed
below. The iteration counts were the same in both repeats. The differences are
against the limited case of the same corner and input.

| Corner | Input | Step | Iterations/clock | Points/clock | ms/it, repeat 1 | ms/it, repeat 2 | Full run 1, min | Full run 2, min | Differential, mV | Common mode, mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | clock   | free    |  93.5 | 23.8 | 0.581 | 0.624 |  7.9 |  8.6 | 0.390 | 0.076 |
| ss | clock   | free    |  97.9 | 25.1 | 0.582 | 0.625 |  8.3 |  8.6 | 0.345 | 0.120 |
| ff | clock   | free    |  89.5 | 23.0 | 0.590 | 0.683 |  7.8 |  9.0 | 0.342 | 0.040 |
| tt | clock   | limited | 177.7 | 57.0 | 0.597 | 0.684 | 15.5 | 18.0 | reference | reference |
| ss | clock   | limited | 171.2 | 57.4 | 0.601 | 0.598 | 14.9 | 15.0 | reference | reference |
| ff | clock   | limited | 172.5 | 56.0 | 0.612 | 0.640 | 15.4 | 16.1 | reference | reference |
| tt | trnoise | free    |  93.5 | 23.9 | 0.565 | 0.613 |  7.7 |  8.4 | see 8.4 | see 8.4 |
| tt | fine    | free    | 114.1 | 35.7 | 0.581 | 0.598 |  9.6 |  9.7 | 0.096 | 0.019 |
| tt | fine    | limited | 181.5 | 65.1 | 0.597 | 0.619 | 15.7 | 16.4 | reference | reference |

A clock without a maximum step takes 90 to 98 iterations, not the 78 that the
plan (section 7 of the architecture) assumes. In the waves of the tt case of
repeat 1, about 13 of the 24 points of a clock lie between 5 ns and 10 ns after
the clock, at the 2 ns tap edges and just after them. The free step with one
noise sample a clock costs about half of the limited step, and the fine noise
adds 20 iterations a clock. An iteration costs 0.57 ms to 0.68 ms at N = 120.

The share of the kit resistors was taken from one more invocation from the
same sources,
`TIMING_RUNS=build/runs/timing/newplan/linear bash benches/timing/run.sh 120:tt:linear 90:tt:linear 120:tt:kit 90:tt:kit`,
whose results at tt with one noise sample a clock are listed below. The
iteration counts are those of the kit model.

| N | Resistor model | ms/it | Full run, min |
|---|---|---|---|
| 120 | kit    | 0.568 | 7.8 |
| 120 | linear | 0.240 | 3.3 |
|  90 | kit    | 0.505 | 6.8 |
|  90 | linear | 0.177 | 2.4 |

The 32 kit resistor devices cost 0.33 ms an iteration, about 10 us each, and a
transistor about 2.1 us. At N = 120 the kit resistors are about 58 % of the
cost of an iteration.

The free step moves the differential output at the clock instants by at most
0.39 mV and the common mode by at most 0.12 mV against the 6.25 ns step. The
operating point over the second half of the 256-clock runs at N = 120 is
listed below, from the free cases with clock noise. The limited cases agree
within 0.06 uA and 1 mV.

| Corner | Supply current | vrefp current | Differential output | Output common mode | vbn | vbp |
|---|---|---|---|---|---|---|
| tt | 35.79 uA | 9.44 uA | -0.421 V to -0.026 V | 0.434 V to 0.462 V | 0.177 V | 0.879 V |
| ss | 32.67 uA | 9.48 uA | -0.424 V to -0.035 V | 0.434 V to 0.463 V | 0.215 V | 0.851 V |
| ff | 39.13 uA | 9.51 uA | -0.417 V to -0.019 V | 0.434 V to 0.461 V | 0.138 V | 0.909 V |

### 8.4 trnoise sources

ngspice 45 ran the trnoise case at tt to the stop time in both repeats, at
256 and at 64 clocks, with no "timestep too small". The clock and the tap
edges were placed half a clock after the 250 ns noise grid, and the stop time
on a clock instant. Its cost equals that of the PWL form with one sample a
clock.

The trnoise draws are not reproducible. With `set rndseed=4059` in
.spiceinit the two repeats differ by 0.68 mV of differential output and
0.08 mV of common mode at the clock instants, more than the error of the free
step, so no trnoise run can be compared with a reference. The two repeats of
every PWL case agree exactly. In scratch decks with two trnoise sources, a
seed given by `set rndseed` in spinit, in .spiceinit or in the control block,
by `setseed` or by `.options seed` did not make two runs agree either. The cause
inside ngspice was not traced. The test timing_trnoise_seed_ignored keeps the
case. A trnoise source therefore breaks the rule of fixed seeds, and the PWL form
with one sample a clock stands in for it at the same cost, as a stated
deviation.

The trnoise case draws 1.3 uA more supply current than the PWL case (37.1 uA).
A copy of its 256-clock folder of repeat 1 with both noise sources set to 0 V,
run by `ngspice -b benches/timing/timing.sp` in that folder, gives the same
37.07 uA, so the difference comes from the half-clock shift of the start and
not from the noise.

### 8.5 Transistor cap

The full runs of 8,700 clocks with a free step and one noise sample a clock
are listed below for both repeats, with the slower of the two in the last
column. The 120-transistor rows are those of section 8.3.

| N | Corner | Iterations/clock | ms/it, repeat 1 | ms/it, repeat 2 | Full run 1, min | Full run 2, min | Slower, min |
|---|---|---|---|---|---|---|---|
| 120 | tt | 93.5 | 0.581 | 0.624 | 7.9 | 8.6 |  8.6 |
| 120 | ss | 97.9 | 0.582 | 0.625 | 8.3 | 8.6 |  8.6 |
| 120 | ff | 89.5 | 0.590 | 0.683 | 7.8 | 9.0 |  9.0 |
| 100 | tt | 93.9 | 0.541 | 0.575 | 7.4 | 7.8 |  7.8 |
| 100 | ss | 98.9 | 0.577 | 0.662 | 8.3 | 10.0 | 10.0 |
| 100 | ff | 90.1 | 0.564 | 0.547 | 7.4 | 7.2 |  7.4 |
|  90 | tt | 93.8 | 0.514 | 0.513 | 7.1 | 7.0 |  7.1 |
|  90 | ss | 99.2 | 0.527 | 0.505 | 7.7 | 7.3 |  7.7 |
|  90 | ff | 90.9 | 0.495 | 0.514 | 6.4 | 6.6 |  6.6 |
|  80 | tt | 95.4 | 0.511 | 0.486 | 7.2 | 6.7 |  7.2 |
|  80 | ss | 99.1 | 0.500 | 0.470 | 7.2 | 6.8 |  7.2 |
|  80 | ff | 93.4 | 0.498 | 0.477 | 6.8 | 6.4 |  6.8 |

The cap of 120 transistor instances and 32 kit resistor devices is not
confirmed. Its slower repeat takes 8.6 to 9.0 minutes at every corner. At
N = 100 the ss corner takes 8.3 and 10.0 minutes. The largest count that kept
every corner within 8 minutes on both repeats is 90 transistor instances,
dummies and DAC drivers included, with 7.7 minutes at ss. The cap is therefore
set to 90 transistor instances and 32 kit resistor devices. This leaves no room
for the 25 % spread of the machine, which would need about 6.4 minutes at
every corner. At ss that is 0.45 ms an iteration, which by the costs of
section 8.3 is about 55 transistors, fewer than the 69 that the netlist needs
at least. With the linear copy a run
at N = 120 takes 3.3 minutes, but the copy drops the voltage coefficient of R1
and the sense resistors, and its effect on thd_db and sndr_db must be shown
before it is used. A cap of 90 also lies below the 94 active devices
that the review estimated for the OTA, the DAC drivers and the bias at ss
(design review R14), so a layout with a dummy transistor at the end of every
row does not fit it. The timed 256-clock run of the extracted integrator
(finding R13, section 8.7) holds 77 transistors within the cap but does not
confirm the time: its wiring capacitance doubles the cost of an iteration.

### 8.6 Hazards

The bench reads the resistor lengths from leaves/lib/res.tcl at run time, so a
run names the commit of the leaves as well as that of the bench. The ss and ff
cases load nominal passives, as the combined library's ss and ff sections do,
so the resistor corners of the modulator rows were not timed.

The values at the clock instants are interpolated, and the free step places
fewer points near an instant than the limited step does. Interpolating the
6.25 ns waves of repeat 1 on the time points of the free run moves the clock
values by up to 0.11 mV at tt and 0.13 mV at ss (a scratch script on waves.txt
of both runs), so about a third of the 0.39 mV may be interpolation and not
error of the solution.

### 8.7 Extracted integrator

The extracted integrator was timed with the bench and the layout sources of
commit 2dbd0ae. The netlist comes from `make build` and
`signoff extract signoff/integrator.toml integrator`, and the case form
`x:CORNER` of run.sh runs it in place of the synthetic netlist, renamed to
timing_integrator. Stimulus, supplies, loads and control are those of the free
cases of section 8.3 with one noise sample a clock, and the probes read the
extracted nets xota_vbn and xota_vbp. The contents of the netlist are listed
below. The first three rows are counted by benches/ota_sweep/instances.tcl,
and the equations are those of the ngspice log.

| Part | Count |
|---|---|
| Transistor instances | 77, against the cap of 90 |
| Kit resistor devices | 32, against the cap of 32 |
| MiM tiles | 120 (30 for each cap1, 4 between xota_xp and xota_xn, 56 tied to vss) |
| Wiring capacitors | 724, 6.31 pF in all |
| Floating wiring nets | 58, each tied to ground by 1e15 Ohm in the extracted file |
| Circuit equations | 575 |

The netlist was copied to build/runs/timing_extracted before the runs, so that
a later extraction could not change it between two runs. The two repeats ran
one after the other, with K = 1 and then K = 2, one thread for each run and two
runs at a time (load average below 2 on 8 cores):

```
TIMING_RUNS=build/runs/timing_extracted/repeatK bash benches/timing/run.sh --extracted build/runs/timing_extracted/integrator.spice x:tt x:ss x:ff
```

The slower repeat of each corner is listed below, with the full run of the
other repeat in the last column. Points and CPU time are those of the
256-clock run, and the iteration counts were the same in both repeats.

| Corner | Slower repeat | CPU s | Points | Rejected | Iterations/clock | Points/clock | ms/it | Full run, min | Other repeat, min |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 26.2 | 7000 |  759 | 95.9 | 24.4 | 1.072 | 15.3 | 13.3 |
| ss | 2 | 26.6 | 7269 | 1007 | 96.7 | 24.4 | 1.076 | 15.4 | 13.1 |
| ff | 1 | 25.9 | 6710 |  755 | 90.6 | 23.2 | 1.122 | 15.4 | 14.6 |

The 8-minute bound does not hold on the extracted integrator. A full run takes
13.1 to 15.4 minutes at every corner, although the netlist has 77 transistor
instances, fewer than the cap of 90.

A clock takes as many iterations as in the synthetic netlist, but an iteration
costs 0.94 ms to 1.12 ms against 0.50 ms to 0.53 ms at N = 90. The count of
equations is about the same (575 against 582), but the wiring capacitors
couple nets across the block, and Sparse 1.3 factors the matrix with 4,216
fill-in non-zeroes against 329. The factorization takes 8.1 s to 9.1 s of a
256-clock run, about a third of the CPU time, and the device load about half.

With `option klu` in the control block of a scratch copy of timing.sp, the same
runs took 12.2 s to 13.0 s at the same iteration counts, and their outputs at
the clock instants agree with those of Sparse 1.3 within 0.1 uV. A full run then
takes 6.9 to 7.4 minutes in two repeats, 0.50 ms to 0.53 ms an iteration. This
is within 8 minutes but leaves no room for the 25 % spread of the machine.

The operating point over the second half of the 256-clock runs is listed below.
It was the same in both repeats.

| Corner | Supply current | vrefp current | Differential output | Output common mode | vbn | vbp |
|---|---|---|---|---|---|---|
| tt | 31.64 uA | 9.51 uA | -0.659 V to -0.356 V | 0.448 V to 0.456 V | 0.239 V | 0.966 V |
| ss | 30.40 uA | 9.38 uA | -0.678 V to -0.386 V | 0.455 V to 0.460 V | 0.282 V | 0.924 V |
| ff | 32.64 uA | 9.47 uA | -0.645 V to -0.336 V | 0.444 V to 0.457 V | 0.191 V | 1.011 V |

## 9. Noise bench and static case

The noise bench and the static noise case (doc/benches.md sections 3 and 4)
were timed with the benches of commit 871a8e9, each on one core of its own
while a CI run used two others, by `/usr/bin/time signoff sim
signoff/integrator.toml noise --corner tt` and the same for noise_static.

| Run | Wall time | Content |
|---|---|---|
| noise, one corner | 15.2 s | three .noise sweeps (3 points, 3,000 points, 1,130 points) and the reference units |
| noise_static, tt | 466.8 s | the noise run, .ac of 768 points, 66,560 clocks of transient and the analysis |

The same static case took 372 s to 384 s in three earlier runs of the same
sources with three runs on six cores, so the machine moves it by about 25 %.
The transient of the static case takes 4.46 time points and 8.9 Newton
iterations a clock (a scratch run of 2,048 clocks with `rusage all`, 9,135
points, 18,268 iterations, 11.6 s). ngspice restarts its step at a tenth of
the interval after every breakpoint, and the source steps once a clock, so
about four points a clock is the least that the step control allows. An
iteration costs 0.64 ms, against about 0.5 ms in the modulator timing of
section 8.7, and 7.4 s of the 11.6 s go to the device load. In a scratch copy
with the 32 kit resistors replaced by linear ones the load took 2.3 s and
the run 4.2 s, so the behavioural bodies of the kit resistors cost about two
thirds of the run. With `.options bypass=1` the load took 6.8 s. Neither
change is used, because the static case must run the kit models.

The static case runs three times in CI: in the spec check, and on the clean
and the patched copy of the fault noise_source_doubled. The fault's two runs
follow one another, so they take about 15 minutes of wall time whatever the
number of cores. The noise bench adds five runs of 15 s.

A CI run of commit 871a8e9 on a clean clone under `taskset -c 0,1 bash
.ci/run` took 2690 s (44.8 minutes), against 1091 s at commit 5af43b2 before
the noise benches, both with other runs on the remaining six cores. The
sign-off run took 823 s in the spec check (310 s before) and 1378 s in the
faults (463 s before), whose entries run one after another. In that run 17
cases of tests/test_noise.sh failed within milliseconds for want of fixture
files that the commit had left out, and the time is otherwise that of the
present tests. This leaves about 3 minutes of the plan's budget of 48 minutes
on two cores. The modulator bench of the next issues adds ten runs of about
7 to 8 minutes each (section 8.7), which do not fit beside the present runs,
so the budget is taken up again with that bench.

## 10. Modulator bench

The modulator bench (doc/modulator.md) was timed on one thread a run, with
other runs on the remaining cores. Table 10.1 gives the wall times against the
plan's bound of 8 minutes a run.

| Run | Commit | Wall time | Iterations a clock | Points a clock |
|---|---|---|---|---|
| schematic, tt, no source | 060483e | 705 s | 160.2 | 52.2 |
| schematic, tt, no source, repeat | 7ac897f | 683 s | 160.2 | 52.2 |
| schematic, tt, 152.728 nV/sqrt(Hz) | 7ac897f | 778 s | 182.5 | 55.7 |
| schematic, tt, the same with a 6.25 ns maximum step | 7ac897f | 1121 s | 255.4 | 86.8 |
| extracted, tt, sized source | 060483e | 850 s | 176.0 | 58.5 |
| extracted, tt, sized source, repeat | 1978c15 | 853 s | 168.9 | 54.9 |
| extracted, ss_rchigh | 1978c15 | 858 s | 167.4 | 55.1 |
| extracted, ff_rclow | 1978c15 | 880 s | 171.6 | 55.2 |
| extracted, ss_rclow | 1978c15 | 801 s | 162.1 | 53.1 |
| extracted, ff_rchigh | 1978c15 | 865 s | 170.3 | 55.0 |

Every run lies past the bound, 13.4 to 14.7 minutes on the extracted
integrator, the slower repeat at tt 853 s. The cost has two causes. The
clock holds about 55 points, of which about 16 lie in the 1 ns tap ramp, where
the drivers switch, and about 15 follow it while ngspice's step grows back by
factors of two after the breakpoint. An iteration costs about 0.57 ms, of which
the kit resistors take more than half (section 8.3). The sampling pulse of
commit 1978c15 removes one breakpoint a clock and cut a scratch schematic run
of 1,008 clocks from 89 s to 74 s, and its effect on the extracted runs above
is within the spread of the machine. Tap ramps of 2 ns left the count of points
unchanged, and `method=gear` raised it to 67 a clock.

The sign-off run with the rows would hold ten such runs (the rows at five
corners, and the halved-cap1 fault on the SNDR row at five corners), about
140 core-minutes or 70 minutes on two cores. CI at commit 5882ca6, without the
modulator bench, took 2401 s (40.0 minutes) on a clean clone under `taskset
-c 0,1 bash .ci/run`, with the runs of Table 10.1 on the other six cores. The
rows therefore do not fit the plan's 48 minutes nor the limit of 60, and the
bench is not entered as the bench modulator of the rows (finding R21 stays
open). For the ten runs to fit beside the present 40 minutes, a run would have to
fall to about 1.6 minutes for the plan's budget and about 4 minutes for the
limit. CI at commit f167306, with the view bench, the xschem, plot and
datasheet tests and the view fault added, took 3138 s (52.3 minutes) under
`taskset -c 0,1 bash .ci/run`, with two full-form modulator runs and the
low-threshold device study on the other cores. Of that the sign-off run's
spec group took 808 s and its faults 1362 s. The margin to the limit of 60
minutes is now about 8 minutes on a busy machine, so the next addition to CI
must take time out elsewhere.

CI at commit d11582f, with the view bench at five corners in place of three,
took 4628 s (77.1 minutes) on a clean clone without taskset and with nothing
else running, on a machine of 8 cores at 2.0 GHz (949 passed, 0 failed). On
that machine the static noise case alone took 14 minutes in the spec group
(section 9: 6.2 to 7.8 minutes), and the fault noise_source_doubled, whose
two static runs follow one another, took 28 minutes, so the same work ran
about twice as slow as in the runs above. The two extra corners of the view
bench cost about one minute of that. On such a machine CI passes the limit of
60 minutes, and the three static runs, 42 of the 77 minutes, are where time
must come out.
