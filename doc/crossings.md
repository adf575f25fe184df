# First integrator: temperature and supply crossings

## 1. Design and crossings

The first integrator is the active-RC stage of doc/integrator.md around the
inverter-based pseudo-differential OTA of doc/ota.md. The OTA current is set
by forward body bias on driven wells. The replica loop moves the n-wells of
the core PMOS (vbp) and the CMFB moves the p-wells of the core NMOS (vbn),
both from a constant 200 nA reference. The five binding corners all lie at
27 C and 1.2 V. This datasheet holds the shortest bench of each block at the
crossings that the ranges of 1.14 V to 1.26 V and -40 C to 85 C allow, on the
extracted netlists, before the corners are closed.

The crossings are listed below. Each name gives the process, the temperature
(m40c for -40 C) and the supply (1v14 for 1.14 V). The passives are set
against the transistors, so the cold crossings take the high resistor and
capacitor corner and the hot ones the low corner. tt_27c_1v2 is the reference
run at the typical corner, made the same way.

| Crossing | Corner | Process | Passives | Temperature | Supply |
|---|---|---|---|---|---|
| tt_27c_1v2 | tt | tt | typical | 27 C | 1.2 V |
| ss_m40c_1v14 | ss_rchigh | ss | high | -40 C | 1.14 V |
| ss_m40c_1v26 | ss_rchigh | ss | high | -40 C | 1.26 V |
| ff_85c_1v14 | ff_rclow | ff | low | 85 C | 1.14 V |
| ff_85c_1v26 | ff_rclow | ff | low | 85 C | 1.26 V |
| tt_m40c_1v2 | tt | tt | typical | -40 C | 1.2 V |
| tt_85c_1v2 | tt | tt | typical | 85 C | 1.2 V |
| ss_m40c_1v2 | ss_rchigh | ss | high | -40 C | 1.2 V |
| ff_85c_1v2 | ff_rclow | ff | low | 85 C | 1.2 V |
| ss_rclow_m40c_1v2 | ss_rclow | ss | low | -40 C | 1.2 V |
| ff_rchigh_85c_1v2 | ff_rchigh | ff | high | 85 C | 1.2 V |

The last two crossings take the other pairing, with the passives moving with
the transistors.

The passives are paired this way because the res_xhigh_po model of
libs.tech/combined keeps its value over temperature in ngspice 45. One tap
unit (sky130_fd_pr__res_xhigh_po_0p69, l = 93.41) from 1 V to ground at tt
reads 294.657 kOhm at -40 C, 294.662 kOhm at 27 C and 294.649 kOhm at 85 C,
within 0.005 %. The deck is given below.

```
* res_xhigh_po_0p69 segment at 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85
v1 a 0 1
xr a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=93.41
.control
op
let r_kohm = 1 / -i(v1) / 1e3
print r_kohm
.endc
.end
```

The kit's model card (rescap/sky130_fd_pr__model__res.model.spice) gives
tc1 = -1.47e-3 /K and tc2 = 2.7e-6 /K2 about 25 C, which would raise the unit
by about 10.7 % at -40 C and lower it by about 7.8 % at 85 C. The high and low
resistor corners move the unit by about 15 % (250.36 kOhm and 338.71 kOhm
against 294.53 kOhm in the design review, section 3), so they cover that
drift in the direction that each temperature end takes.

## 2. Runs

Each crossing is one `signoff sim` run of the five benches on the extracted
netlists, with the mismatch samples left out:

```
signoff sim signoff/integrator.toml ota_ac ota_op integ cm_loop startup \
    --corner ss_rchigh --at temp=-40 --at vdd=1.14 --samples 0 -j 2 --out DIR/ss_m40c_1v14
```

`make crossings` runs every crossing this way into build/runs/crossings/, one
folder each, and writes the tables of this datasheet with
`tclsh checks/crossings.tcl build/runs/crossings CROSSING...` into
build/runs/crossings/tables.md. The runs of this datasheet were made with the
same commands into a scratch folder, on a work tree at commit 5740537. That
tree also held the view-model section of signoff/integrator.toml, committed
since as 0502c52, which changes none of the five benches, their rows, the
limits or the blocks. The layouts under build/ were used as they stood.

Each run took 61 s to 82 s on two cores (12.7 minutes for all eleven). signoff
sim exits 1 when a binding row misses, which is expected here, so the target
reads every run regardless and fails only when the reader does.

The reader takes every [[spec]] row of these five benches from
signoff/integrator.limits.toml and signoff/integrator.toml, with the [[goal]]
on each row. A goal that repeats a stretch row's bound is shown as the goal.
It reads the figures from each bench's run.log. A run that ngspice voided, a
failed measure and a bench's own note (such as "no undershoot after the kick")
make a figure "not measured", which is listed as a miss. A missing run folder,
a figure that is not a number and a figure that is absent without such a
reason stop the reader with an error. Its cases are in tests/test_crossings.sh.

## 3. Cold crossings

The figures of every row and goal at -40 C are given below beside the
reference run. The limit column says whether the bound is a binding row or a
goal on a stretch row.

| Row | Figure | Limit | tt_27c_1v2 | ss_m40c_1v14 | ss_m40c_1v2 | ss_m40c_1v26 | ss_rclow_m40c_1v2 | tt_m40c_1v2 | Worst |
|---|---|---|---|---|---|---|---|---|---|
| ota_gain | ota_ac.gain_db (dB) | at least 45 (row) | 52.21 | 28.72 | 38.73 | 46.89 | 38.01 | 39.95 | 28.72 (ss_m40c_1v14) |
| ota_gbw | ota_ac.gbw_mhz (MHz) | at least 4 (row) | 6.351 | 0.2269 | 0.8892 | 2.539 | 0.8909 | 1.118 | 0.2269 (ss_m40c_1v14) |
| ota_pm | ota_ac.pm_deg (deg) | at least 60 (row) | 78.6 | 112.3 | 88.01 | 80.76 | 87.09 | 85.39 | 78.6 (tt_27c_1v2) |
| ota_gmcm_ratio | ota_op.gmcm_ratio | at most -0.2 (goal) | -0.5095 | -0.5013 | -0.4965 | -0.4942 | -0.4984 | -0.4981 | -0.4942 (ss_m40c_1v26) |
| ota_fbb_n_low | ota_op.fbb_n_v (V) | at least 0.05 (goal) | 0.2346 | 0.09311 | 0.22 | 0.3311 | 0.22 | 0.1936 | 0.09311 (ss_m40c_1v14) |
| ota_fbb_n_high | ota_op.fbb_n_v (V) | at most 0.35 (goal) | 0.2346 | 0.09311 | 0.22 | 0.3311 | 0.22 | 0.1936 | 0.3311 (ss_m40c_1v26) |
| ota_fbb_p_low | ota_op.fbb_p_v (V) | at least 0.05 (goal) | 0.234 | 0.4353 | 0.4328 | 0.4229 | 0.4328 | 0.421 | 0.234 (tt_27c_1v2) |
| ota_fbb_p_high | ota_op.fbb_p_v (V) | at most 0.35 (goal) | 0.234 | 0.4353 | 0.4328 | 0.4229 | 0.4328 | 0.421 | 0.4353 (ss_m40c_1v14) |
| ota_vocm_low | ota_op.vocm_mv (mV) | at least -20 (goal) | 0.08526 | -4.364 | -2.701 | 4.998 | -2.701 | -3.321 | -4.364 (ss_m40c_1v14) |
| ota_vocm_high | ota_op.vocm_mv (mV) | at most 20 (goal) | 0.08526 | -4.364 | -2.701 | 4.998 | -2.701 | -3.321 | 4.998 (ss_m40c_1v26) |
| psrr | integ.psrr_db (dB) | none | 99.35 | 85.05 | 86.78 | 94.77 | 87.44 | 87.82 | - |
| cmrr | integ.cmrr_db (dB) | none | 101.3 | 78.97 | 86.93 | 98.94 | 87.91 | 88.4 | - |
| thd | integ.thd_db (dB) | none | -67.36 | -27.13 | -40.35 | -59.24 | -38.52 | -40.46 | - |
| integ_fu_low | integ.fu_khz (kHz) | at least 150 (goal) | 205.5 | 42.15 | 113.9 | 154.2 | 170.7 | 148.2 | 42.15 (ss_m40c_1v14) |
| integ_fu_high | integ.fu_khz (kHz) | at most 300 (goal) | 205.5 | 42.15 | 113.9 | 154.2 | 170.7 | 148.2 | 205.5 (tt_27c_1v2) |
| cm_pm | cm_loop.cm_pm_deg (deg) | at least 45 (goal) | 111.6 | 95.22 | 92.36 | 134.7 | 94.28 | 89.41 | 89.41 (tt_m40c_1v2) |
| cmfb_pm | cm_loop.cmfb_pm_deg (deg) | at least 45 (goal) | 59.59 | 95.24 | 91.08 | 115 | 93.24 | 87.36 | 59.59 (tt_27c_1v2) |
| cmfb_damping | cm_loop.cmfb_damping | at least 0.5 (goal) | 0.5705 | not measured | 0.2362 | 0.6407 | 0.4228 | 0.4404 | not measured (ss_m40c_1v14) |
| cm_kick_settle | cm_loop.kick_settle_us (us) | at most 50 (goal) | 0.4767 | 5.313 | 5.074 | 2.488 | 5.307 | 5.016 | 5.313 (ss_m40c_1v14) |
| cm_vocm_low | cm_loop.vocm_error_mv (mV) | at least -20 (goal) | 0.2142 | -3.643 | -2.219 | 18.44 | -1.065 | -3.56 | -3.643 (ss_m40c_1v14) |
| cm_vocm_high | cm_loop.vocm_error_mv (mV) | at most 20 (goal) | 0.2142 | -3.643 | -2.219 | 18.44 | -1.065 | -3.56 | 18.44 (ss_m40c_1v26) |
| cm_vbn_max | cm_loop.vbn_max_v (V) | at most 0.4 (goal) | 0.2478 | 0.1399 | 0.2653 | 0.3667 | 0.2838 | 0.2242 | 0.3667 (ss_m40c_1v26) |
| cm_vbp_min | cm_loop.vbp_min_v (V) | at least 0.8 (goal) | 0.9659 | 0.7024 | 0.7658 | 0.8369 | 0.7659 | 0.7777 | 0.7024 (ss_m40c_1v14) |
| startup_vocm_low | startup.vocm_error_mv (mV) | at least -20 (goal) | 0.4024 | 64.41 | 48.79 | 13.77 | 48.27 | 16.58 | 0.4024 (tt_27c_1v2) |
| startup_vocm_high | startup.vocm_error_mv (mV) | at most 20 (goal) | 0.4024 | 64.41 | 48.79 | 13.77 | 48.27 | 16.58 | 64.41 (ss_m40c_1v14) |
| startup_vbn_max | startup.vbn_max_v (V) | at most 0.4 (goal) | 0.2552 | 0.1761 | 0.184 | 0.2378 | 0.2049 | 0.1934 | 0.2552 (tt_27c_1v2) |
| startup_vbp_min | startup.vbp_min_v (V) | at least 0.8 (goal) | 0.8831 | 0.6978 | 0.758 | 0.8201 | 0.7585 | 0.7691 | 0.6978 (ss_m40c_1v14) |

The reference run agrees with the five-corner figures of doc/ota.md table 10.1
and doc/integrator.md table 5.4 at tt to the printed digits.

At -40 C the OTA loses most of its transconductance. The unity-gain
frequency falls to 0.23 MHz at 1.14 V, 0.89 MHz at 1.2 V and 2.5 MHz at
1.26 V against the 4 MHz row, and the gain falls below 45 dB except at 1.26 V.
The integrator follows: fu_khz drops to 42 kHz at 1.14 V, where the OTA gain
of 28.7 dB no longer makes an integrator, and the distortion rises to
-27 dB. The phase margin grows, because the crossover moves down. The CMFB
loop crosses over at 0.08 kHz to 7 kHz instead of 28 kHz, so its damping
falls to 0.24 at ss_m40c_1v2, and at ss_m40c_1v14 the kick leaves no
undershoot above the 5 uV floor and no damping is printed.

## 4. Hot crossings

The figures at 85 C are given below in the same form.

| Row | Figure | Limit | tt_27c_1v2 | ff_85c_1v14 | ff_85c_1v2 | ff_85c_1v26 | ff_rchigh_85c_1v2 | tt_85c_1v2 | Worst |
|---|---|---|---|---|---|---|---|---|---|
| ota_gain | ota_ac.gain_db (dB) | at least 45 (row) | 52.21 | 53.55 | 57.4 | not measured | 57.73 | 56.72 | not measured (ff_85c_1v26) |
| ota_gbw | ota_ac.gbw_mhz (MHz) | at least 4 (row) | 6.351 | 8.962 | 18.93 | not measured | 18.87 | 14.8 | not measured (ff_85c_1v26) |
| ota_pm | ota_ac.pm_deg (deg) | at least 60 (row) | 78.6 | 77.38 | 76.46 | not measured | 78.03 | 77.46 | not measured (ff_85c_1v26) |
| ota_gmcm_ratio | ota_op.gmcm_ratio | at most -0.2 (goal) | -0.5095 | -0.5133 | -0.5095 | -1.566 | -0.5072 | -0.5092 | -0.5072 (ff_rchigh_85c_1v2) |
| ota_fbb_n_low | ota_op.fbb_n_v (V) | at least 0.05 (goal) | 0.2346 | 0.09214 | 0.2354 | 0.2447 | 0.2354 | 0.2418 | 0.09214 (ff_85c_1v14) |
| ota_fbb_n_high | ota_op.fbb_n_v (V) | at most 0.35 (goal) | 0.2346 | 0.09214 | 0.2354 | 0.2447 | 0.2354 | 0.2418 | 0.2447 (ff_85c_1v26) |
| ota_fbb_p_low | ota_op.fbb_p_v (V) | at least 0.05 (goal) | 0.234 | 0.03602 | 0.01228 | 0.005324 | 0.01228 | 0.01604 | 0.005324 (ff_85c_1v26) |
| ota_fbb_p_high | ota_op.fbb_p_v (V) | at most 0.35 (goal) | 0.234 | 0.03602 | 0.01228 | 0.005324 | 0.01228 | 0.01604 | 0.234 (tt_27c_1v2) |
| ota_vocm_low | ota_op.vocm_mv (mV) | at least -20 (goal) | 0.08526 | -4.015 | 56.16 | 180 | 56.16 | 59.58 | -4.015 (ff_85c_1v14) |
| ota_vocm_high | ota_op.vocm_mv (mV) | at most 20 (goal) | 0.08526 | -4.015 | 56.16 | 180 | 56.16 | 59.58 | 180 (ff_85c_1v26) |
| psrr | integ.psrr_db (dB) | none | 99.35 | 100.9 | 100.8 | 100.9 | 98.66 | 99.11 | - |
| cmrr | integ.cmrr_db (dB) | none | 101.3 | 102.6 | 101 | 102.9 | 98.62 | 99.32 | - |
| thd | integ.thd_db (dB) | none | -67.36 | -64.5 | -67.68 | -45.87 | -72.33 | -70.31 | - |
| integ_fu_low | integ.fu_khz (kHz) | at least 150 (goal) | 205.5 | 275.1 | 277.1 | 276.3 | 160.5 | 207.5 | 160.5 (ff_rchigh_85c_1v2) |
| integ_fu_high | integ.fu_khz (kHz) | at most 300 (goal) | 205.5 | 275.1 | 277.1 | 276.3 | 160.5 | 207.5 | 277.1 (ff_85c_1v2) |
| cm_pm | cm_loop.cm_pm_deg (deg) | at least 45 (goal) | 111.6 | 107.9 | 119.5 | 105.5 | 116.6 | 120.2 | 105.5 (ff_85c_1v26) |
| cmfb_pm | cm_loop.cmfb_pm_deg (deg) | at least 45 (goal) | 59.59 | 56.93 | 96.67 | 180 | 100.6 | 105.8 | 56.93 (ff_85c_1v14) |
| cmfb_damping | cm_loop.cmfb_damping | at least 0.5 (goal) | 0.5705 | 0.5376 | 0.7235 | not measured | 0.7186 | 0.7601 | not measured (ff_85c_1v26) |
| cm_kick_settle | cm_loop.kick_settle_us (us) | at most 50 (goal) | 0.4767 | 0.6649 | 0.09548 | 0.06596 | 0.08427 | 0.1168 | 0.6649 (ff_85c_1v14) |
| cm_vocm_low | cm_loop.vocm_error_mv (mV) | at least -20 (goal) | 0.2142 | -4.073 | 55.76 | 675.7 | 55.87 | 59.42 | -4.073 (ff_85c_1v14) |
| cm_vocm_high | cm_loop.vocm_error_mv (mV) | at most 20 (goal) | 0.2142 | -4.073 | 55.76 | 675.7 | 55.87 | 59.42 | 675.7 (ff_85c_1v26) |
| cm_vbn_max | cm_loop.vbn_max_v (V) | at most 0.4 (goal) | 0.2478 | 0.1025 | 0.2439 | 0.263 | 0.2441 | 0.2514 | 0.263 (ff_85c_1v26) |
| cm_vbp_min | cm_loop.vbp_min_v (V) | at least 0.8 (goal) | 0.9659 | 1.104 | 1.187 | 1.254 | 1.187 | 1.183 | 0.9659 (tt_27c_1v2) |
| startup_vocm_low | startup.vocm_error_mv (mV) | at least -20 (goal) | 0.4024 | 33.25 | 56.18 | 105.1 | 56.38 | 60.93 | 0.4024 (tt_27c_1v2) |
| startup_vocm_high | startup.vocm_error_mv (mV) | at most 20 (goal) | 0.4024 | 33.25 | 56.18 | 105.1 | 56.38 | 60.93 | 105.1 (ff_85c_1v26) |
| startup_vbn_max | startup.vbn_max_v (V) | at most 0.4 (goal) | 0.2552 | 0.2277 | 0.2418 | 0.2519 | 0.2422 | 0.2483 | 0.2552 (tt_27c_1v2) |
| startup_vbp_min | startup.vbp_min_v (V) | at least 0.8 (goal) | 0.8831 | 1.075 | 1.183 | 1.251 | 1.183 | 1.17 | 0.8831 (tt_27c_1v2) |

At 85 C the OTA is fast and its gain is high, except at ff_85c_1v26, where
ota_ac printed a gain of -75.5 dB at 10 Hz and found no unity crossing, so
ngspice voided its figures. The n-well forward bias falls below the 0.05 V
goal at every hot crossing, and at 1.2 V and 1.26 V the output common mode
stands 56 mV to 676 mV above vcm. The unity-gain frequency of the integrator
stays inside its window, because it is set by R1 and cap1.

## 5. OTA current and reference ratio

The OTA current, printed by ota_op with the reference on its own supply, and
its ratio to the 200 nA reference are given below with the well biases and
the state of the outputs (section 7).

| Crossing | OTA current (uA) | Ratio to iref | vbn (V) | vdd - vbp (V) | Outputs |
|---|---|---|---|---|---|
| tt_27c_1v2 | 30.3 | 151.5 | 0.2346 | 0.234 | not latched |
| ss_m40c_1v14 | 2.237 | 11.19 | 0.09311 | 0.4353 | not latched |
| ss_m40c_1v26 | 11.57 | 57.87 | 0.3311 | 0.4229 | not latched |
| ff_85c_1v14 | 46.14 | 230.7 | 0.09214 | 0.03602 | not latched |
| ff_85c_1v26 | 1103 | 5515 | 0.2447 | 0.005324 | latched: cm_loop.vocm_error_mv = 675.7 mV, cm_loop.vocm_peak_v = 1.175 V |
| tt_m40c_1v2 | 5.499 | 27.5 | 0.1936 | 0.421 | not latched |
| tt_85c_1v2 | 80.02 | 400.1 | 0.2418 | 0.01604 | not latched |
| ss_m40c_1v2 | 4.642 | 23.21 | 0.22 | 0.4328 | not latched |
| ff_85c_1v2 | 102.4 | 512.2 | 0.2354 | 0.01228 | not latched |
| ss_rclow_m40c_1v2 | 4.642 | 23.21 | 0.22 | 0.4328 | not latched |
| ff_rchigh_85c_1v2 | 102.4 | 512.2 | 0.2354 | 0.01228 | not latched |

The ratio is 151.5 at 27 C and spans 11.2 to 5,515 over the crossings, a
factor of 490. The replica loop holds the OTA current to the reference only
while vbp lies inside its range. At -40 C vbp sits on its clamp (0.42 V to
0.44 V of forward bias), and at 85 C it sits within 36 mV of vdd with no
forward bias left. Outside that range the current follows the thresholds.
The sense drop of finding R10 is not the limit, since the replica already has
no sense drop (doc/ota.md section 1). The ss_rchigh and ss_rclow crossings
give the same OTA figures, as do ff_rclow and ff_rchigh, because ota_op holds
no passive that carries DC current.

## 6. Wells

The well biases of the table in section 5 are read from ota_op (vbn_v, and
fbb_p_v = vdd - vbp). The n-well forward bias breaks its window of 0.05 V to
0.35 V at every crossing except the reference: above 0.35 V at all cold
crossings, where the replica asks for more than its clamp gives, and below
0.05 V at all hot crossings. The p-well bias vbn stays inside its window, but
at 85 C it stops near 0.24 V at 1.2 V and 1.26 V while the output common mode
is still high, so the CMFB no longer reaches its target. At ss_m40c_1v26 it
reaches 0.33 V, near the upper bound. vbp falls below the 0.8 V goal of
cm_loop and startup at every cold crossing except 1.26 V, down to 0.70 V.

## 7. Latching

An output is taken as latched when its common mode lies more than 0.2 V from
vcm, or when an output level lies within 0.1 V of vss or vdd. The figures
that the test reads are listed below.

| Test | Figures |
|---|---|
| common mode more than 0.2 V from vcm | ota_op.vocm_mv, cm_loop.vocm_error_mv, startup.vocm_error_mv |
| level within 0.1 V of 0 V or of the crossing's vdd | cm_loop.vocm_final_v, cm_loop.vocm_peak_v, startup.vocm_final_v |

No bench prints a single output, so a latch of the two outputs to opposite
rails with the common mode near vcm cannot be seen by this test. Only
ff_85c_1v26 latches: in cm_loop its output common mode settles 676 mV above
vcm at 1.126 V, and the kick takes it to 1.175 V, 85 mV below vdd. In the
same crossing the OTA draws 1.1 mA, its feedforward transconductance is
3.3 uS against 261 uS at 27 C, and ota_ac has no gain, so the OTA no longer
amplifies. ota_op (180 mV) and startup (105 mV) stay below the 0.2 V bound.

## 8. Misses

Every row or goal that misses at a crossing is listed below with its figure,
its limit and the margin. The reference run misses nothing.

- ss_m40c_1v14:ota_gain: ota_ac.gain_db = 28.72 dB, at least 45 (row), margin -16.28 dB
- ss_m40c_1v14:ota_gbw: ota_ac.gbw_mhz = 0.2269 MHz, at least 4 (row), margin -3.773 MHz
- ss_m40c_1v14:ota_fbb_p_high: ota_op.fbb_p_v = 0.4353 V, at most 0.35 (goal), margin -0.08533 V
- ss_m40c_1v14:integ_fu_low: integ.fu_khz = 42.15 kHz, at least 150 (goal), margin -107.8 kHz
- ss_m40c_1v14:cmfb_damping: cm_loop.cmfb_damping not measured (no undershoot after the kick, no damping printed)
- ss_m40c_1v14:cm_vbp_min: cm_loop.vbp_min_v = 0.7024 V, at least 0.8 (goal), margin -0.09759 V
- ss_m40c_1v14:startup_vocm_high: startup.vocm_error_mv = 64.41 mV, at most 20 (goal), margin -44.41 mV
- ss_m40c_1v14:startup_vbp_min: startup.vbp_min_v = 0.6978 V, at least 0.8 (goal), margin -0.1022 V
- ss_m40c_1v26:ota_gbw: ota_ac.gbw_mhz = 2.539 MHz, at least 4 (row), margin -1.461 MHz
- ss_m40c_1v26:ota_fbb_p_high: ota_op.fbb_p_v = 0.4229 V, at most 0.35 (goal), margin -0.07287 V
- ff_85c_1v14:ota_fbb_p_low: ota_op.fbb_p_v = 0.03602 V, at least 0.05 (goal), margin -0.01398 V
- ff_85c_1v14:startup_vocm_high: startup.vocm_error_mv = 33.25 mV, at most 20 (goal), margin -13.25 mV
- ff_85c_1v26:ota_gain: ota_ac.gain_db not measured (the measure unity, phase_unity failed and other figures rest on it)
- ff_85c_1v26:ota_gbw: ota_ac.gbw_mhz not measured (the measure unity, phase_unity failed and other figures rest on it)
- ff_85c_1v26:ota_pm: ota_ac.pm_deg not measured (the measure unity, phase_unity failed and other figures rest on it)
- ff_85c_1v26:ota_fbb_p_low: ota_op.fbb_p_v = 0.005324 V, at least 0.05 (goal), margin -0.04468 V
- ff_85c_1v26:ota_vocm_high: ota_op.vocm_mv = 180 mV, at most 20 (goal), margin -160 mV
- ff_85c_1v26:cmfb_damping: cm_loop.cmfb_damping not measured (no undershoot after the kick, no damping printed)
- ff_85c_1v26:cm_vocm_high: cm_loop.vocm_error_mv = 675.7 mV, at most 20 (goal), margin -655.7 mV
- ff_85c_1v26:startup_vocm_high: startup.vocm_error_mv = 105.1 mV, at most 20 (goal), margin -85.08 mV
- tt_m40c_1v2:ota_gain: ota_ac.gain_db = 39.95 dB, at least 45 (row), margin -5.049 dB
- tt_m40c_1v2:ota_gbw: ota_ac.gbw_mhz = 1.118 MHz, at least 4 (row), margin -2.882 MHz
- tt_m40c_1v2:ota_fbb_p_high: ota_op.fbb_p_v = 0.421 V, at most 0.35 (goal), margin -0.071 V
- tt_m40c_1v2:integ_fu_low: integ.fu_khz = 148.2 kHz, at least 150 (goal), margin -1.783 kHz
- tt_m40c_1v2:cmfb_damping: cm_loop.cmfb_damping = 0.4404, at least 0.5 (goal), margin -0.05957
- tt_m40c_1v2:cm_vbp_min: cm_loop.vbp_min_v = 0.7777 V, at least 0.8 (goal), margin -0.02228 V
- tt_m40c_1v2:startup_vbp_min: startup.vbp_min_v = 0.7691 V, at least 0.8 (goal), margin -0.03094 V
- tt_85c_1v2:ota_fbb_p_low: ota_op.fbb_p_v = 0.01604 V, at least 0.05 (goal), margin -0.03396 V
- tt_85c_1v2:ota_vocm_high: ota_op.vocm_mv = 59.58 mV, at most 20 (goal), margin -39.58 mV
- tt_85c_1v2:cm_vocm_high: cm_loop.vocm_error_mv = 59.42 mV, at most 20 (goal), margin -39.42 mV
- tt_85c_1v2:startup_vocm_high: startup.vocm_error_mv = 60.93 mV, at most 20 (goal), margin -40.93 mV
- ss_m40c_1v2:ota_gain: ota_ac.gain_db = 38.73 dB, at least 45 (row), margin -6.273 dB
- ss_m40c_1v2:ota_gbw: ota_ac.gbw_mhz = 0.8892 MHz, at least 4 (row), margin -3.111 MHz
- ss_m40c_1v2:ota_fbb_p_high: ota_op.fbb_p_v = 0.4328 V, at most 0.35 (goal), margin -0.08282 V
- ss_m40c_1v2:integ_fu_low: integ.fu_khz = 113.9 kHz, at least 150 (goal), margin -36.12 kHz
- ss_m40c_1v2:cmfb_damping: cm_loop.cmfb_damping = 0.2362, at least 0.5 (goal), margin -0.2638
- ss_m40c_1v2:cm_vbp_min: cm_loop.vbp_min_v = 0.7658 V, at least 0.8 (goal), margin -0.03422 V
- ss_m40c_1v2:startup_vocm_high: startup.vocm_error_mv = 48.79 mV, at most 20 (goal), margin -28.79 mV
- ss_m40c_1v2:startup_vbp_min: startup.vbp_min_v = 0.758 V, at least 0.8 (goal), margin -0.04198 V
- ff_85c_1v2:ota_fbb_p_low: ota_op.fbb_p_v = 0.01228 V, at least 0.05 (goal), margin -0.03772 V
- ff_85c_1v2:ota_vocm_high: ota_op.vocm_mv = 56.16 mV, at most 20 (goal), margin -36.16 mV
- ff_85c_1v2:cm_vocm_high: cm_loop.vocm_error_mv = 55.76 mV, at most 20 (goal), margin -35.76 mV
- ff_85c_1v2:startup_vocm_high: startup.vocm_error_mv = 56.18 mV, at most 20 (goal), margin -36.18 mV
- ss_rclow_m40c_1v2:ota_gain: ota_ac.gain_db = 38.01 dB, at least 45 (row), margin -6.99 dB
- ss_rclow_m40c_1v2:ota_gbw: ota_ac.gbw_mhz = 0.8909 MHz, at least 4 (row), margin -3.109 MHz
- ss_rclow_m40c_1v2:ota_fbb_p_high: ota_op.fbb_p_v = 0.4328 V, at most 0.35 (goal), margin -0.08282 V
- ss_rclow_m40c_1v2:cmfb_damping: cm_loop.cmfb_damping = 0.4228, at least 0.5 (goal), margin -0.07724
- ss_rclow_m40c_1v2:cm_vbp_min: cm_loop.vbp_min_v = 0.7659 V, at least 0.8 (goal), margin -0.03409 V
- ss_rclow_m40c_1v2:startup_vocm_high: startup.vocm_error_mv = 48.27 mV, at most 20 (goal), margin -28.27 mV
- ss_rclow_m40c_1v2:startup_vbp_min: startup.vbp_min_v = 0.7585 V, at least 0.8 (goal), margin -0.04147 V
- ff_rchigh_85c_1v2:ota_fbb_p_low: ota_op.fbb_p_v = 0.01228 V, at least 0.05 (goal), margin -0.03772 V
- ff_rchigh_85c_1v2:ota_vocm_high: ota_op.vocm_mv = 56.16 mV, at most 20 (goal), margin -36.16 mV
- ff_rchigh_85c_1v2:cm_vocm_high: cm_loop.vocm_error_mv = 55.87 mV, at most 20 (goal), margin -35.87 mV
- ff_rchigh_85c_1v2:startup_vocm_high: startup.vocm_error_mv = 56.38 mV, at most 20 (goal), margin -36.38 mV

The current row ("First-integrator current <= 50 uA", modulator.current_ua)
was not run at the crossings, but the OTA's current of section 5 alone
passes it at four of the five hot crossings. That current is a lower bound
for the block's, which adds the DAC and the reference. At ff_85c_1v14 the
OTA's 46.14 uA plus the DAC's share with low resistors (10.78 uA, doc/ota.md
section 3) passes it.

- ff_85c_1v14:current: ota_op.idd_ua = 46.14 uA plus the DAC's 10.78 uA = 56.92 uA, at most 50 (row), margin -6.92 uA
- ff_85c_1v26:current: ota_op.idd_ua = 1103 uA, the OTA alone, at most 50 (row), margin -1053 uA
- tt_85c_1v2:current: ota_op.idd_ua = 80.02 uA, the OTA alone, at most 50 (row), margin -30.02 uA
- ff_85c_1v2:current: ota_op.idd_ua = 102.4 uA, the OTA alone, at most 50 (row), margin -52.4 uA
- ff_rchigh_85c_1v2:current: ota_op.idd_ua = 102.4 uA, the OTA alone, at most 50 (row), margin -52.4 uA

The binding rows miss at every crossing: ota_gain and ota_gbw at every cold
crossing (ota_gain not at ss_m40c_1v26), all three OTA rows at ff_85c_1v26,
where they were not measured, and the current row at every hot crossing.
The other misses are goals on stretch rows.

## 9. Reading against the rival bias

The misses follow the reading of architecture section 12 and review finding
R11. Forward-only body bias on fixed rails cannot hold the inverter current
over temperature, so each well loop runs into the end of its range at one
temperature end. The run matches the figures quoted there: 2.2 uA and
0.23 MHz with vbp at its clamp at ss_m40c_1v14, 80 uA with no forward bias
left at tt_85c_1v2, and 1.1 mA with the outputs latched near vdd at
ff_85c_1v26.

The hot end also defeats the CMFB. With the n-wells at zero
forward bias the PMOS of each inverter is too strong for its NMOS, which
lifts the output common mode. The CMFB answers with vbn, but vbn stops near
0.24 V at 85 C, most likely because the vbn clamp, an NMOS diode drawn to
carry the CMFB's 100 nA at 0.35 V at 27 C, takes that current at a lower
voltage when hot. No run here separates the clamp from the p-well junctions.
At the cold end the start-up bench ends with the output common mode 48 mV to
64 mV above vcm at ss at 1.14 V and 1.2 V, while cm_loop at the same
crossings settles within 4 mV. The CMFB loop there crosses over at 0.08 kHz
to 2 kHz, so the common mode probably still drifts when the run ends, 90 us
after the ramp. This was not checked with a longer run.

The rival bias of architecture section 12 sets the OTA current from the reference with a
header on a local rail and lets both wells move either way inside the
supply, which removes both ends of the wells' range as a limit. It must be
held to every row at all the crossings of this datasheet.

## 10. Not run

The crossings were run without mismatch samples and on the extracted
netlists only. The modulator bench, the noise benches, ota_noise, ota_offset
and the view bench were not run at the crossings, so the sndr row is not
measured there. The current row fails at the five hot crossings, on the OTA's
current alone at four and with the DAC's share at ff_85c_1v14 (section 8),
and is not measured at the cold ones. The
crossings with the slow or fast skewed processes (sf, fs), tt at 1.14 V and
1.26 V, ss at 85 C and ff at -40 C were not run. The cause of the loss of
gain at ff_85c_1v26 inside the OTA and the share of the clamp and the p-well
junctions in the limit of vbn at 85 C were not separated.
