* Integrator common-mode loop margin, kick recovery and well bias
* ------------------------------------------------------------------------------
* cm_loop.sp : common-mode loop of the integrator
* ------------------------------------------------------------------------------

.param clock = 250n
.csparam clock = {clock}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd      0 {vdd}
vcm     vcm      0 0.45
vrefp   vrefp    0 0.90
vrefn   vrefn    0 0
vhigh   high     0 {vdd}
iref    vdd      iref      200n
iref_c  vdd      iref_copy 200n

* ------------------------------------------------------------------------------
* Device under test, static balanced bits and load
* ------------------------------------------------------------------------------
xdut vcm vcm high high high 0 0 0 0 0 0 high high high outp outn
+    vcm iref vrefp vrefn vdd 0 integrator

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

* Common-mode kick, set in the control section
ikick_p 0 outp pulse(0 0 1u 1n 1n 5n 1)
ikick_n 0 outn pulse(0 0 1u 1n 1n 5n 1)

* ------------------------------------------------------------------------------
* Copy of the integrator with its common-mode loop brought out
* ------------------------------------------------------------------------------
* The common-mode loop closes inside the cell: output devices, cap1 and the
* virtual grounds, the sense resistors, the CMFB amplifier and the p-wells on
* vbn. No port of the integrator lies on it, so the probes sit in this copy,
* built from the same subcircuits and connections as blocks/ota/ota.spice and
* blocks/integrator/integrator.spice. The drains of the output devices come
* out on drainp and drainn, and the p-wells of the OTA NMOS on wells, apart
* from the CMFB output vbn. The copy must follow those two files, so its
* operating point is compared with the cell's before any margin is printed.
.subckt integrator_split inp inn dp1 dp2 dp3 dp4 dp5 dp6 dn1 dn2 dn3 dn4 dn5 dn6
+ drainp drainn outp outn vbn wells vcm iref vrefp vrefn vdd vss

* OTA first stage
xmain_n   vss xp     xn     vgp  vgn  wells vdd ota_main_n
xmain_p   vdd xp     xn     vgp  vgn  vbp       ota_main_p
xdiode_n  vss xp     xn     xp   xn   wells vdd ota_diode_n
xdiode_p  vdd xp     xn     xp   xn   vbp       ota_diode_p
xcross_n  vss xp     xn     xn   xp   wells vdd ota_cross_n
xcross_p  vdd xp     xn     xn   xp   vbp       ota_cross_p
xc1       xp  xn     xn     xp   vss  zc        ota_c1

* OTA second stage and feedforward
xsecond_n vss drainp drainn xn   xp   wells vdd ota_second_n
xsecond_p vdd drainp drainn xn   xp   vbp       ota_second_p
xff_n     vss drainp drainn vgp  vgn  wells vdd ota_ff_n
xff_p     vdd drainp drainn vgp  vgn  vbp       ota_ff_p

* OTA bias and CMFB
xref      vss iref   vbp    pbias iref vss  vdd ota_ref
xreplica  vdd vbp    vbp    vcm  vcm  vbp       ota_replica
xclamp_p  vbp vdd    vdd    vdd  vdd  vdd   vdd ota_clamp_p
xsense    outp sense outn   sense vbn zc vss    res_sense
xtail     vdd pbias  tail   pbias vdd           ota_cmfb_tail
xcmfb     tail cmd   vbn    sense vcm vdd       ota_cmfb_pair
xload     vss cmd    vbn    cmd  vss  vdd       ota_cmfb_load
xclamp_n  vss vbn    vbn    vbn  vss  vbn   vdd ota_clamp_n

* cap1, R1 and taps
xcap1     vgp  outp vgn  outn vss mim_cap1
xres      inp  vgp  inn  vgn
+         tp1  vgp  tp2  vgp  tp3  vgp  tp4  vgp  tp5  vgp  tp6  vgp
+         tn1  vgn  tn2  vgn  tn3  vgn  tn4  vgn  tn5  vgn  tn6  vgn
+         vss  res_dac

* DAC drivers
xdrv_n1   vrefn tp1 tn1 dp1 dn1 vss   dac_n
xdrv_p1   vrefp tp1 tn1 dp1 dn1 vrefp dac_p
xdrv_n2   vrefn tp2 tn2 dp2 dn2 vss   dac_n
xdrv_p2   vrefp tp2 tn2 dp2 dn2 vrefp dac_p
xdrv_n3   vrefn tp3 tn3 dp3 dn3 vss   dac_n
xdrv_p3   vrefp tp3 tn3 dp3 dn3 vrefp dac_p
xdrv_n4   vrefn tp4 tn4 dp4 dn4 vss   dac_n
xdrv_p4   vrefp tp4 tn4 dp4 dn4 vrefp dac_p
xdrv_n5   vrefn tp5 tn5 dp5 dn5 vss   dac_n
xdrv_p5   vrefp tp5 tn5 dp5 dn5 vrefp dac_p
xdrv_n6   vrefn tp6 tn6 dp6 dn6 vss   dac_n
xdrv_p6   vrefp tp6 tn6 dp6 dn6 vrefp dac_p
.ends integrator_split

xcopy vcm vcm high high high 0 0 0 0 0 0 high high high drainp drainn copyp copyn
+     cmfb wells vcm iref_copy vrefp vrefn vdd 0 integrator_split

cload_cp copyp vcm 6p
cload_cn copyn vcm 6p
rload_cp copyp vcm 200k
rload_cn copyn vcm 200k

* ------------------------------------------------------------------------------
* Tian probes
* ------------------------------------------------------------------------------
* Each break takes a series voltage and a shunt current injection, one at a
* time. The loop drives side x of the break and returns on side y, where the
* current is injected, so Tv = -vy / vx, Ti = -iy / ix and the loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2).
*
* Output break: the drains of the second-stage and feedforward inverters on
* one side, cap1, the sense resistors and the load on the other. Every path
* from the output common mode back to itself crosses it, through cap1 and the
* virtual grounds or through the sense node, vbn and the p-wells. Both outputs
* take the same source, so the injection is pure common mode and the
* differential loop stays closed.
vout_v out_v 0 dc 0 ac 1
vout_i out_i 0 dc 0 ac 0
eout_p copyp drainp out_v 0 1
eout_n copyn drainn out_v 0 1
gout_p 0 copyp out_i 0 1
gout_n 0 copyn out_i 0 1

* Well break: the CMFB output (pair, mirror and clamp) on one side, the
* p-wells of the OTA NMOS on the other. Only the sense path crosses it, and
* the cap1 path stays closed around the output. Near the CMFB crossing the
* cap1 path adds to the loop gain of the output break, so the output margin
* can read high while the CMFB loop rings; this break shows that loop alone.
vvbn_v vbn_v 0 dc 0 ac 0
vvbn_i vbn_i 0 dc 0 ac 0
evbn   wells cmfb vbn_v 0 1
gvbn   0 wells vbn_i 0 1

.nodeset v(outp)=0.45 v(outn)=0.45 v(copyp)=0.45 v(copyn)=0.45

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1

* Run lengths in clocks of the modulator
setplot const
let kick_at = 4 * clock
let sizing = 8 * clock
let step = clock / 5
let tstop = 240 * clock
let window = 40 * clock
let settled = tstop - window
let band = 5m
let floor_uv = 5
let jump = 50m
let trial = 50u

* Copy against the cell
op
let copy_vbn_mv = 1000 * abs(v(cmfb) - v(xdut.xota.vbn))
let copy_vocm_mv = 1000 * abs(v(copyp) + v(copyn) - v(outp) - v(outn)) / 2

* Output break
ac dec 50 1 1g
let tv = -(v(drainp) + v(drainn)) / (v(copyp) + v(copyn))
alter vout_v ac = 0
alter vout_i ac = 1
ac dec 50 1 1g
let iy = -(i(eout_p) + i(eout_n)) / 2
let ti = -iy / (iy + 1)
let t_out = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* Well break
alter vout_i ac = 0
alter vvbn_v ac = 1
ac dec 50 1 1g
let tv = -v(cmfb) / v(wells)
alter vvbn_v ac = 0
alter vvbn_i ac = 1
ac dec 50 1 1g
let iy = -i(evbn)
let ti = -iy / (iy + 1)
let t_vbn = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let t_out = ac2.t_out

* Margin at every unity crossing, the least kept. The phase is wrapped to
* +-180 deg, so a crossing with the loop gain rising counts as well.
let f = frequency
let points = length(f)
let pass = 1
while pass <= 2
  if pass = 1
    let t = t_out
  else
    let t = t_vbn
  end
  let gain = db(t)
  let phase = 180 / pi * cph(t)
  let margin = 1000
  let crossing = 0
  let k = 1
  while k < points
    let g0 = gain[k - 1]
    let g1 = gain[k]
    if (g0 >= 0 and g1 < 0) or (g0 < 0 and g1 >= 0)
      let w = g0 / (g0 - g1)
      let p = phase[k - 1] + w * (phase[k] - phase[k - 1])
      let p = p - 360 * floor((p + 180) / 360)
      if 180 - abs(p) < margin
        let margin = 180 - abs(p)
        let crossing = real(f[k - 1]) * (real(f[k]) / real(f[k - 1])) ^ w
      end
    end
    let k = k + 1
  end
  * Without a crossing the margin stands at 180 deg only if the loop gain
  * stays below one everywhere; otherwise nothing is printed.
  if (margin > 999) and (vecmax(gain) < 0)
    let margin = 180
  end
  if pass = 1
    let cm_pm_deg = margin
    let cm_fc_khz = crossing / 1e3
    let cm_loop_gain_db = gain[0]
  else
    let cmfb_pm_deg = margin
    let cmfb_fc_khz = crossing / 1e3
  end
  let pass = pass + 1
end

if (op1.copy_vbn_mv < 1) and (op1.copy_vocm_mv < 1)
  if cm_pm_deg < 999
    print cm_pm_deg cm_fc_khz cm_loop_gain_db
  end
  if cmfb_pm_deg < 999
    print cmfb_pm_deg cmfb_fc_khz
  end
else
  echo "cm_loop: the probe copy is off the cell's operating point, no margin printed"
  print op1.copy_vbn_mv op1.copy_vocm_mv
end

* Kick: a first short run sizes the charge for a 50 mV jump
alter @ikick_p[pulse] = [ 0 $&trial $&kick_at 1n 1n 5n 1 ]
alter @ikick_n[pulse] = [ 0 $&trial $&kick_at 1n 1n 5n 1 ]
tran $&step $&sizing
let vocm = (v(outp) + v(outn)) / 2
let start = vocm[0]
meas tran sizing_peak_v max vocm
let amp = trial * jump / (sizing_peak_v - start)
alter @ikick_p[pulse] = [ 0 $&amp $&kick_at 1n 1n 5n 1 ]
alter @ikick_n[pulse] = [ 0 $&amp $&kick_at 1n 1n 5n 1 ]

* Recovery
tran $&step $&tstop
let vocm = (v(outp) + v(outn)) / 2
let level = v(vcm)
meas tran vocm_peak_v max vocm
meas tran vocm_final_v avg vocm from=$&settled to=$&tstop
let error = abs(vocm - vocm_final_v)
meas tran settled_s when error=$&band cross=last
let kick_mv = 1000 * (vocm_peak_v - vocm[0])
let vocm_error_mv = 1000 * (vocm_final_v - level[0])
meas tran vbn_max_v max v(xdut.xota.vbn)
meas tran vbp_min_v min v(xdut.xota.vbp)
print kick_mv vocm_error_mv
if settled_s < settled
  let kick_settle_us = (settled_s - kick_at) * 1e6
  print kick_settle_us
else
  echo "cm_loop: the output common mode is not within 5 mV before the final window"
end

* Damping of the kick. The path through cap1 takes the kick back within a
* microsecond and the CMFB then swings the output common mode below its
* final value. The undershoot and the overshoot after it lie half a period
* apart, so their ratio r gives zeta = ln r / sqrt(pi^2 + ln^2 r). An
* overshoot below the floor is taken at the floor, which makes the printed
* figure a lower bound; without an undershoot no figure is printed.
let swing = vocm - vocm_final_v
meas tran peak_s max_at vocm
meas tran under_v min swing from=$&peak_s to=$&tstop
meas tran under_s min_at swing from=$&peak_s to=$&tstop
meas tran over_v max swing from=$&under_s to=$&tstop
let undershoot_uv = -1e6 * under_v
let overshoot_uv = 1e6 * over_v
print undershoot_uv overshoot_uv
if undershoot_uv > floor_uv
  if overshoot_uv < floor_uv
    echo "cm_loop: no overshoot above the floor after the undershoot, the damping is a lower bound"
    let overshoot_uv = floor_uv
  end
  let decrement = ln(undershoot_uv / overshoot_uv)
  let cmfb_damping = decrement / sqrt(pi^2 + decrement^2)
  print cmfb_damping
else
  echo "cm_loop: no undershoot after the kick, no damping printed"
end
.endc
.end
