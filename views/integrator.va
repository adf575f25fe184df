// ------------------------------------------------------------------------------
// integrator.va : Verilog-A model of the integrator and its OTA
// ------------------------------------------------------------------------------
// The OTA is a transconductor with a feedforward path and a two-stage path,
// which carries the DC gain and falls off above pole1_hz, and one more pole
// at pole2_hz. gain_db and gbw_hz are the figures of ota_ac, so its load of
// 6 pF and 200 kOhm on each output is built into the derivation of the two
// transconductances. The defaults are the extracted figures at tt, with
// pole1_hz set for the phase margin of ota_ac. pole2_hz, rout_ohm, cout_f and
// cin_f were fitted to the output current and the admittances of the
// extracted OTA at tt, and cwire_vg_f and cwire_out_f are the wiring that the
// integrator adds on vgp and outp. The model is linear, so its outputs do not
// clip at the rails.

`include "disciplines.vams"
`include "constants.vams"

// ota_ac load of each output
`define LOAD_R 200e3
`define LOAD_C 6e-12

// iref is held near the diode voltage of the real input (0.47 V at 200 nA)
`define IREF_R 2.4e6

// output common-mode transconductance
`define CM_G 1e-3

// ------------------------------------------------------------------------------
// OTA
// ------------------------------------------------------------------------------
module integrator_ota(inp, inn, outp, outn, vcm, iref, vdd, vss);
    inout inp, inn, outp, outn, vcm, iref, vdd, vss;
    electrical inp, inn, outp, outn, vcm, iref, vdd, vss;
    electrical slow, fast;

    parameter real gain_db  = 52.215    from (0:inf);
    parameter real gbw_hz   = 6.3513e6  from (0:inf);
    parameter real pole1_hz = 79.80e3   from (0:inf);
    parameter real pole2_hz = 110.4e6   from (0:inf);
    parameter real rout_ohm = 199.6e3   from (0:inf);
    parameter real cout_f   = 0.751e-12 from [0:inf);
    parameter real cin_f    = 2.31e-12  from [0:inf);
    parameter real idd_ua   = 30.302    from [0:inf);

    real g_load, gm_dc, gm_fast, bound, vd, vocm;

    analog begin
        // transconductances from the figures in the ota_ac load
        g_load = 1 / rout_ohm + 1 / `LOAD_R;
        gm_dc = pow(10, gain_db / 20) * g_load;
        bound = hypot(g_load, `M_TWO_PI * gbw_hz * (`LOAD_C + cout_f))
              * hypot(1, gbw_hz / pole1_hz) * hypot(1, gbw_hz / pole2_hz);
        gm_fast = sqrt(max(bound * bound - gm_dc * gm_dc, 0)) * pole1_hz / gbw_hz;

        // two-stage path and the second pole
        vd = V(inp, inn);
        I(slow) <+ V(slow) - vd;
        I(slow) <+ ddt(V(slow)) / (`M_TWO_PI * pole1_hz);
        I(fast) <+ V(fast) - (gm_fast * vd + (gm_dc - gm_fast) * V(slow)) / gm_dc;
        I(fast) <+ ddt(V(fast)) / (`M_TWO_PI * pole2_hz);

        // outputs, inverting
        vocm = (V(outp, vcm) + V(outn, vcm)) / 2;
        I(outp, vss) <+ gm_dc / 2 * V(fast) + `CM_G * vocm;
        I(outn, vss) <+ -gm_dc / 2 * V(fast) + `CM_G * vocm;
        I(outp, vcm) <+ V(outp, vcm) / rout_ohm;
        I(outn, vcm) <+ V(outn, vcm) / rout_ohm;
        I(outp, vss) <+ cout_f * ddt(V(outp, vss));
        I(outn, vss) <+ cout_f * ddt(V(outn, vss));

        // inputs, bias and supply
        I(inp, vss) <+ cin_f * ddt(V(inp, vss));
        I(inn, vss) <+ cin_f * ddt(V(inn, vss));
        I(iref, vss) <+ V(iref, vss) / `IREF_R;
        I(vdd, vss) <+ idd_ua * 1e-6;
    end
endmodule

// ------------------------------------------------------------------------------
// Integrator
// ------------------------------------------------------------------------------
// Each tap follows its bit as the driver inverter does: a bit above vdd / 2
// ties the tap to vrefn, a bit below it to vrefp. The switch is smoothed over
// 20 mV, so that a transient finds no step in the conductance.
module integrator(inp, inn, dp1, dp2, dp3, dp4, dp5, dp6, dn1, dn2, dn3, dn4, dn5, dn6,
                  outp, outn, vcm, iref, vrefp, vrefn, vdd, vss);
    inout inp, inn, dp1, dp2, dp3, dp4, dp5, dp6, dn1, dn2, dn3, dn4, dn5, dn6;
    inout outp, outn, vcm, iref, vrefp, vrefn, vdd, vss;
    electrical inp, inn, dp1, dp2, dp3, dp4, dp5, dp6, dn1, dn2, dn3, dn4, dn5, dn6;
    electrical outp, outn, vcm, iref, vrefp, vrefn, vdd, vss;
    electrical vgp, vgn, slow, fast;

    parameter real gain_db     = 52.215    from (0:inf);
    parameter real gbw_hz      = 6.3513e6  from (0:inf);
    parameter real pole1_hz    = 79.80e3   from (0:inf);
    parameter real pole2_hz    = 110.4e6   from (0:inf);
    parameter real rout_ohm    = 199.6e3   from (0:inf);
    parameter real cout_f      = 0.751e-12 from [0:inf);
    parameter real cin_f       = 2.31e-12  from [0:inf);
    parameter real idd_ua      = 30.302    from [0:inf);
    parameter real r1_ohm      = 49.10e3   from (0:inf);
    parameter real cap1_f      = 15.27e-12 from (0:inf);
    parameter real rtap_ohm    = 294.6e3   from (0:inf);
    parameter real cwire_vg_f  = 0.24e-12  from [0:inf);
    parameter real cwire_out_f = 0.40e-12  from [0:inf);

    real g_load, gm_dc, gm_fast, bound, vd, vocm, half;

    // share of the tap on vrefn for a bit
    analog function real on_vrefn;
        input bit, threshold;
        real bit, threshold;
        on_vrefn = 0.5 * (1 + tanh((bit - threshold) / 0.01));
    endfunction

    analog begin
        // transconductances from the figures in the ota_ac load
        g_load = 1 / rout_ohm + 1 / `LOAD_R;
        gm_dc = pow(10, gain_db / 20) * g_load;
        bound = hypot(g_load, `M_TWO_PI * gbw_hz * (`LOAD_C + cout_f))
              * hypot(1, gbw_hz / pole1_hz) * hypot(1, gbw_hz / pole2_hz);
        gm_fast = sqrt(max(bound * bound - gm_dc * gm_dc, 0)) * pole1_hz / gbw_hz;

        // R1 and cap1
        I(inp, vgp) <+ V(inp, vgp) / r1_ohm;
        I(inn, vgn) <+ V(inn, vgn) / r1_ohm;
        I(vgp, outp) <+ cap1_f * ddt(V(vgp, outp));
        I(vgn, outn) <+ cap1_f * ddt(V(vgn, outn));

        // DAC taps
        half = V(vdd, vss) / 2;
        I(vrefn, vgp) <+ V(vrefn, vgp) / rtap_ohm * on_vrefn(V(dp1, vss), half);
        I(vrefp, vgp) <+ V(vrefp, vgp) / rtap_ohm * (1 - on_vrefn(V(dp1, vss), half));
        I(vrefn, vgp) <+ V(vrefn, vgp) / rtap_ohm * on_vrefn(V(dp2, vss), half);
        I(vrefp, vgp) <+ V(vrefp, vgp) / rtap_ohm * (1 - on_vrefn(V(dp2, vss), half));
        I(vrefn, vgp) <+ V(vrefn, vgp) / rtap_ohm * on_vrefn(V(dp3, vss), half);
        I(vrefp, vgp) <+ V(vrefp, vgp) / rtap_ohm * (1 - on_vrefn(V(dp3, vss), half));
        I(vrefn, vgp) <+ V(vrefn, vgp) / rtap_ohm * on_vrefn(V(dp4, vss), half);
        I(vrefp, vgp) <+ V(vrefp, vgp) / rtap_ohm * (1 - on_vrefn(V(dp4, vss), half));
        I(vrefn, vgp) <+ V(vrefn, vgp) / rtap_ohm * on_vrefn(V(dp5, vss), half);
        I(vrefp, vgp) <+ V(vrefp, vgp) / rtap_ohm * (1 - on_vrefn(V(dp5, vss), half));
        I(vrefn, vgp) <+ V(vrefn, vgp) / rtap_ohm * on_vrefn(V(dp6, vss), half);
        I(vrefp, vgp) <+ V(vrefp, vgp) / rtap_ohm * (1 - on_vrefn(V(dp6, vss), half));
        I(vrefn, vgn) <+ V(vrefn, vgn) / rtap_ohm * on_vrefn(V(dn1, vss), half);
        I(vrefp, vgn) <+ V(vrefp, vgn) / rtap_ohm * (1 - on_vrefn(V(dn1, vss), half));
        I(vrefn, vgn) <+ V(vrefn, vgn) / rtap_ohm * on_vrefn(V(dn2, vss), half);
        I(vrefp, vgn) <+ V(vrefp, vgn) / rtap_ohm * (1 - on_vrefn(V(dn2, vss), half));
        I(vrefn, vgn) <+ V(vrefn, vgn) / rtap_ohm * on_vrefn(V(dn3, vss), half);
        I(vrefp, vgn) <+ V(vrefp, vgn) / rtap_ohm * (1 - on_vrefn(V(dn3, vss), half));
        I(vrefn, vgn) <+ V(vrefn, vgn) / rtap_ohm * on_vrefn(V(dn4, vss), half);
        I(vrefp, vgn) <+ V(vrefp, vgn) / rtap_ohm * (1 - on_vrefn(V(dn4, vss), half));
        I(vrefn, vgn) <+ V(vrefn, vgn) / rtap_ohm * on_vrefn(V(dn5, vss), half);
        I(vrefp, vgn) <+ V(vrefp, vgn) / rtap_ohm * (1 - on_vrefn(V(dn5, vss), half));
        I(vrefn, vgn) <+ V(vrefn, vgn) / rtap_ohm * on_vrefn(V(dn6, vss), half);
        I(vrefp, vgn) <+ V(vrefp, vgn) / rtap_ohm * (1 - on_vrefn(V(dn6, vss), half));

        // OTA on the virtual grounds, as integrator_ota
        vd = V(vgp, vgn);
        I(slow) <+ V(slow) - vd;
        I(slow) <+ ddt(V(slow)) / (`M_TWO_PI * pole1_hz);
        I(fast) <+ V(fast) - (gm_fast * vd + (gm_dc - gm_fast) * V(slow)) / gm_dc;
        I(fast) <+ ddt(V(fast)) / (`M_TWO_PI * pole2_hz);

        vocm = (V(outp, vcm) + V(outn, vcm)) / 2;
        I(outp, vss) <+ gm_dc / 2 * V(fast) + `CM_G * vocm;
        I(outn, vss) <+ -gm_dc / 2 * V(fast) + `CM_G * vocm;
        I(outp, vcm) <+ V(outp, vcm) / rout_ohm;
        I(outn, vcm) <+ V(outn, vcm) / rout_ohm;
        I(outp, vss) <+ (cout_f + cwire_out_f) * ddt(V(outp, vss));
        I(outn, vss) <+ (cout_f + cwire_out_f) * ddt(V(outn, vss));

        // virtual grounds, bias and supply
        I(vgp, vss) <+ (cin_f + cwire_vg_f) * ddt(V(vgp, vss));
        I(vgn, vss) <+ (cin_f + cwire_vg_f) * ddt(V(vgn, vss));
        I(iref, vss) <+ V(iref, vss) / `IREF_R;
        I(vdd, vss) <+ idd_ua * 1e-6;
    end
endmodule
