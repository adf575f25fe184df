# First integrator: testbench plan

## 1. Benches and loads

Each bench is an ngspice deck, or a script that writes and runs its decks,
under benches/ that the sign-off configuration names as a [[bench]]. The
benches of the OTA and of the integrator are listed below with the cell that
they hold and the load on each output.

| Bench | Cell | Load on each output | Figures |
|---|---|---|---|
| ota_ac | ota | 6 pF in parallel with 200 kOhm to vcm | gain_db, gbw_mhz, pm_deg |
| ota_offset | ota | 6 pF in parallel with 200 kOhm to vcm | offset_uv over 40 fixed-seed samples |
| cm_loop | integrator | 6 pF in parallel with 200 kOhm to vcm | gmcm_ratio, cm_pm_deg, cmfb_pm_deg, cmfb_damping, kick_settle_us, vocm_error_mv, vbn_max_v, vbp_min_v |
| startup | integrator | 6 pF in parallel with 200 kOhm to vcm | vocm_error_mv, vbn_max_v, vbp_min_v, fbb_n_max_v and fbb_p_max_v after a supply ramp with the DAC running |
| integ | integrator | 6 pF in parallel with 200 kOhm to vcm | fu_khz, phase at 2 MHz, psrr_db, cmrr_db, thd_db |
| noise | integrator | 6 pF in parallel with 200 kOhm to vcm | total_uv (20 Hz to 20 kHz), band_high_uv (1.46 kHz to 20 kHz), densities at 100 Hz, 1 kHz and 10 kHz, the split by class, source_density_nv, source_sigma_uv |
| noise_static | integrator | 6 pF in parallel with 200 kOhm to vcm | static_ratio_db, static_scatter_db, drawn_ratio_db, at tt only |
| modulator | integrator | 6 pF in parallel with 200 kOhm to vcm, besides the ideal second integrator (doc/modulator.md) | sndr_db, current_ua, fom_fj |

The load stands for the second integrator and the feedforward summer, which
draw current from the first integrator in the real modulator. The ideal second
and third integrators of the modulator bench draw none, so the load is placed
on every integrator bench and not only on ota_ac. Without it the amplifier
would be measured with about 6 pF and 5 uS less load than it sees in the
modulator, and a common-mode loop that rings only with the output pole moved
lower would pass.

## 2. Common-mode and start-up limits

The common mode is the hazard of the inverter-based OTA, because for a
common-mode signal only the feedforward path inverts. The cm_loop and startup
benches therefore carry [[goal]] bounds at all five corners, listed below. They
are entered in the sign-off configuration together with the benches.

| Figure | Bench | Bound | Reason |
|---|---|---|---|
| gmcm_ratio (gmcm / gmff) | cm_loop | at most -0.2 | keeps the loop through cap1 negative with margin |
| cm_pm_deg | cm_loop | at least 45 deg | common-mode loop through cap1, broken with a Tian probe |
| cmfb_pm_deg | cm_loop | at least 45 deg | CMFB loop broken at the p-wells, with the cap1 path closed |
| cmfb_damping | cm_loop | at least 0.5 | a poorly damped CMFB can destabilise the modulator (first reference document, section 5.3.2) |
| kick_settle_us | cm_loop | at most 50 us to within 5 mV after a 50 mV kick | 200 clocks, short against the discarded start of the modulator run |
| vocm_error_mv | cm_loop, startup | within 20 mV of vcm after settling | leaves the output swing of the loop filter |
| vbn_max_v | cm_loop, startup | at most 0.40 V, peak included | NMOS source junctions stay off |
| vbp_min_v | cm_loop, startup | at least 0.80 V (0.40 V forward bias at 1.2 V), lowest value included | PMOS source junctions stay off |

## 3. Noise bench

The noise bench (benches/noise/run.sh noise) runs .noise on the extracted
integrator with the bits held balanced (dp1 to dp3 and dn4 to dn6 high), both
inputs on vcm and the DC servo of the integ bench. The noise of the
differential output is referred to the differential input through the
transfer from the input source. The servo resistor and the loads are
noiseless (noisy=0), so that every noise source is the integrator's. The
bench needs the flat extracted netlist and stops on a hierarchical one.

The body of the kit's res_xhigh_po is a resistor whose value depends on its
own voltages, which ngspice replaces by a behavioural source, and a
behavioural source has no noise. The kit model therefore gives only the noise
of the two contact heads of each unit. Without a correction the extracted
integrator reads 20.03 uVrms at tt, with 0.14 uVrms from R1 and 0.14 uVrms
from the taps, against 8.07 uVrms for the four resistors by hand. The bench
puts the thermal noise of every kit resistor unit back as a current across its
two terminals. Each current comes from a noisy resistor of the unit's value,
shorted by a zero-volt source whose current a CCCS mirrors across the unit, so
the operating point and the transfer are unchanged. The value is that of a
reference unit of the same model and length, measured at the run's corner with
its r1 end on 0.45 V and 1 uA through it (294.60 kOhm for a tap unit and
250.00 kOhm for a sense segment at tt). The heads count twice, which adds
about 0.07 % of a unit's noise power. The kit model has no flicker noise in
the resistors, and none is added.

The input-referred integral is taken over a sweep of 1000 points a decade.
ngspice 45 integrates the input-referred noise of each step with the gain at
its upper end, which reads high where the gain falls. With 20 points a decade
the extracted integrator read 22.40 uVrms, against 21.57 uVrms from the
log-log integral of ngspice's own input-referred spectrum of the same run,
and a single unit of R1 read 5.5 % high against 4kTR. With 1000 points a decade
the total is 21.59 uVrms and the unit is within 0.1 %. The output integral is
not affected. The ota_noise bench, whose gain is flat over the band, reads
7.0908 uVrms a side with 20 points a decade and 7.0865 uVrms with 1000.

The devices of the netlist fall into the classes below
(benches/noise/resistors.tcl), and split.tcl adds the integral of each device
into its class. It fails when a noise integral belongs to no device of the
cell or to a bench element, and when the classes do not add up to the total
within 0.1 % of its power.

| Class | Devices of the extracted integrator | Rule |
|---|---|---|
| ota | 53 transistors | every transistor that is not a DAC driver |
| driver | 24 transistors | gate on a tap bit (dp1 to dn6) |
| r1 | 12 kit resistors | a terminal on inp or inn |
| tap | 12 kit resistors | a terminal on a net that a driver drives |
| sense | 6 kit resistors | the sense chain and the CMFB zero resistor |
| dummy | 2 kit resistors | both ends on one net, no noise source added |
| wiring | 58 ties of floating nets | counted in the sum, not printed |

The figures of `signoff run signoff/integrator.toml` at commit 871a8e9 are
listed below, in uVrms over 20 Hz to 20 kHz and in nV/rtHz for the
densities. All are referred to the differential input.

| Corner | Total | 1.46 kHz to 20 kHz | OTA | R1 | Taps | Drivers | Sense | 100 Hz | 1 kHz | 10 kHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt        | 21.588 | 16.781 | 20.024 | 5.711 | 5.691 | 0.317 | 0.018 | 618.1 | 239.2 | 114.1 |
| ss_rchigh | 21.926 | 17.158 | 20.147 | 6.124 | 6.099 | 0.374 | 0.017 | 620.3 | 241.1 | 117.0 |
| ff_rclow  | 21.285 | 16.431 | 19.943 | 5.265 | 5.249 | 0.275 | 0.019 | 616.8 | 237.6 | 111.3 |
| ss_rclow  | 21.455 | 16.603 | 20.126 | 5.265 | 5.235 | 0.387 | 0.020 | 619.1 | 238.9 | 112.6 |
| ff_rchigh | 21.753 | 16.987 | 19.957 | 6.124 | 6.110 | 0.271 | 0.016 | 617.8 | 239.7 | 115.7 |

The row noise_total holds the total to 24.9 uVrms, the plan's circuit noise
for 82 dB beside 3.56 uVrms of quantisation noise, and its goal gates the run.
The worst corner is ss_rchigh with 21.93 uVrms, 1.1 dB inside the budget.

The two shares are compared with the hand figures at tt by
benches/noise/hand.tcl in the test noise_hand_extracted. R1 and the taps enter
the input without gain, so the four resistors give sqrt(4 x 4kTR B), 8.07
uVrms at 300 K and 8.072 uVrms at 27 C. The bench gives 8.062 uVrms (-0.12 %).
The OTA enters with the noise gain 1 + R1/Rdac = 2, so its share is twice the
differential figure of ota_noise (10.028 uVrms at tt), 20.056 uVrms. The bench
gives 20.024 uVrms (-0.16 %). The check fails outside 5 % for the resistors
and 10 % for the OTA, so a factor of 2 in either share is caught.

## 4. Noise source and static case

Transient analysis carries no circuit noise, so the modulator bench takes the
integrator's noise as a source at its input. A value of variance s^2 held for
one clock T has a one-sided density of 2 s^2 T sinc^2(fT), so a white density
S well below the clock rate takes s = sqrt(S Fs / 2). S is the .noise total
over 20 Hz to 20 kHz divided by the width of the band, at the corner of the
run and on the same netlist, so every corner and every fault gets its own
source. benches/noise/source.tcl makes the sizing from the one total_uv line
of the noise run and stops on a missing, repeated, garbled, zero, negative or
unbounded figure, leaving no include behind. At tt the total of 21.588 uVrms
gives a density of 152.73 nV/rtHz and s = 215.99 uV. The tests put a total of
sqrt(2) times that beside it, which must give s larger by sqrt(2) to five
digits.

The source is trrandom, Gaussian, one draw a clock, stepped at mid-clock (half
a clock from the tap edges of the modulator bench). The static case, the bench
noise_static (benches/noise/run.sh static) that closes the open item
noise_static_case, holds the integrator with its bits balanced and the DC
servo, puts the sized source at its input, and runs at tt on the extracted
integrator. It discards 1024 clocks (256 us, 1.7 time constants of the leaky
integrator, whose DC gain is about 200 and pole near 1 kHz), after which the
output variance still missing is about 0.1 % of the first record. It keeps
eight records of 8192 clocks, read at the clock instants. An .ac run of the
same deck gives |H(f)|^2 from the source to the differential output on a grid
of a sixteenth of a bin up to 48 bins. benches/noise/static.py windows each
record with a 4-term Blackman-Harris window and refers every bin from 2 to 40
(976 Hz to 19.5 kHz) to the input through |H|^2 weighted by the window's
kernel around the bin, which takes the leakage of the large output near 1 kHz
into the low bins. The mean of the 312 referred bins is compared with S. The
plain ratio at the bin centres (static_point_ratio_db) reads 0.06 dB higher at
tt.

The scatter of the mean follows from the number of bins and the window. The
periodograms of neighbouring bins of a Blackman-Harris window are correlated
(0.666 at one bin, 0.192 at two, 0.022 at three), so the 312 bins count as
115 independent ones, and the mean scatters by 9.3 % or 0.39 dB one sigma
(static_scatter_db). The 1 dB window of the rows noise_static_low and
noise_static_high is therefore about 2.5 sigma, and a factor of 2 in power
about 7.5 sigma. A scratch run of the analysis on 16 synthetic records
(tests/cases/noise/records.py with seeds 1 to 16, a one-pole filter at 1 kHz)
gave a mean of +0.13 dB and an rms of 0.43 dB. The draws repeat under the seed
that signoff sets, so the figure of a given netlist is fixed.

The static case at tt (`signoff run signoff/integrator.toml`, commit 871a8e9)
is listed below.

| Figure | Value |
|---|---|
| .noise density S | 152.73 nV/rtHz |
| Density of the record referred to the input | 153.96 nV/rtHz |
| static_ratio_db | +0.070 dB, window -1 dB to +1 dB |
| static_point_ratio_db | +0.126 dB |
| drawn_ratio_db (variance of the drawn values against s^2) | -0.020 dB |

The fault noise_source_doubled (tests/faults/noise_source_doubled.patch) drops
the factor of one half from the sizing, so the source delivers twice the
density of .noise. It runs checks/static_window.sh on the patched copy, the
window of the goals, because signoff takes no fault on a goal. It is caught:
the patched copy reads +3.080 dB, 3.010 dB above the clean copy, as the same
draws at twice the power must.

The test noise_static_repeat runs the static deck twice under signoff's seed
with one record of 1024 clocks and finds the record of the drawn values and
of the output unchanged to the last digit (review finding R16).

## 5. trnoise in place of trrandom

The specification names trnoise sources. ngspice 45 draws trnoise
differently on every run under a fixed seed (doc/sim_budget.md section 8.4),
so no gated bench can use it, and the short form of the modulator bench and
the static case use trrandom instead, as a stated deviation. The bench
noise_static_trnoise is the static case with trnoise({noise_sigma} {clock} 0 0)
in place of the trrandom source. No row uses it, so it runs only under
`signoff sim` (`make noise`) and gates nothing. ngspice interpolates trnoise
linearly between its samples, which shapes the density by sinc^4(fT) and not
sinc^2(fT), less than 0.01 % apart in the band. Two runs with the same seed at
tt, `signoff sim signoff/integrator.toml noise_static_trnoise --corner tt` at
commit 871a8e9, are listed below.

| Run | static_ratio_db | Density referred to the input | drawn_ratio_db |
|---|---|---|---|
| 1 | -0.276 dB | 147.96 nV/rtHz | -0.074 dB |
| 2 | +0.963 dB | 170.63 nV/rtHz | -0.025 dB |

Both lie inside the window, but they differ by 1.24 dB, about 2.3 times the
scatter of a difference of two runs, from the same netlist and seed. The
full form of the modulator bench, which gates nothing, keeps trnoise.
