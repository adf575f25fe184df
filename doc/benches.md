# First integrator: testbench plan

## 1. Benches and loads

Each bench is an ngspice deck under benches/ that the sign-off configuration
names as a [[bench]]. The benches of the OTA and of the integrator are listed
below with the cell that they hold and the load on each output.

| Bench | Cell | Load on each output | Figures |
|---|---|---|---|
| ota_ac | ota | 6 pF in parallel with 200 kOhm to vcm | gain_db, gbw_mhz, pm_deg |
| ota_offset | ota | 6 pF in parallel with 200 kOhm to vcm | offset_uv over 40 fixed-seed samples |
| cm_loop | integrator | 6 pF in parallel with 200 kOhm to vcm | gmcm_ratio, cm_pm_deg, cmfb_pm_deg, cmfb_damping, kick_settle_us, vocm_error_mv, vbn_max_v, vbp_min_v |
| startup | integrator | 6 pF in parallel with 200 kOhm to vcm | vocm_error_mv, vbn_max_v, vbp_min_v, fbb_n_max_v and fbb_p_max_v after a supply ramp with the DAC running |
| integ | integrator | 6 pF in parallel with 200 kOhm to vcm | fu_khz, phase at 2 MHz, psrr_db, cmrr_db, thd_db |
| noise | integrator | 6 pF in parallel with 200 kOhm to vcm | input-referred noise over 20 Hz to 20 kHz and over 1.46 kHz to 20 kHz |
| modulator | integrator | 6 pF in parallel with 200 kOhm to vcm, besides the ideal second integrator | sndr_db, current_ua, fom_fj |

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
