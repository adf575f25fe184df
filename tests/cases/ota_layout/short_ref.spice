* ------------------------------------------------------------------------------
* short_ref.spice : OTA whose reference mirror lacks a net
* ------------------------------------------------------------------------------
.subckt ota inp inn outp outn vcm iref vdd vss

* ------------------------------------------------------------------------------
* First stage: main inverters, diode-connected and cross-coupled loads
* ------------------------------------------------------------------------------
xmain_n   vss xp   xn   inp  inn  vbn vdd ota_main_n
xmain_p   vdd xp   xn   inp  inn  vbp     ota_main_p
xdiode_n  vss xp   xn   xp   xn   vbn vdd ota_diode_n
xdiode_p  vdd xp   xn   xp   xn   vbp     ota_diode_p
xcross_n  vss xp   xn   xn   xp   vbn vdd ota_cross_n
xcross_p  vdd xp   xn   xn   xp   vbp     ota_cross_p

* First-stage capacitance, one capacitor each way between xp and xn
xc1       xp  xn   xn   xp   vss  zc      ota_c1

* ------------------------------------------------------------------------------
* Second stage from the opposite side, feedforward inverters
* ------------------------------------------------------------------------------
xsecond_n vss outp outn xn   xp   vbn vdd ota_second_n
xsecond_p vdd outp outn xn   xp   vbp     ota_second_p
xff_n     vss outp outn inp  inn  vbn vdd ota_ff_n
xff_p     vdd outp outn inp  inn  vbp     ota_ff_p

* ------------------------------------------------------------------------------
* Reference mirror: iref diode, replica sink (5x), CMFB tail bias (2x); the
* NMOS of the bias and CMFB sit in deep n-well with their p-well on vss
* ------------------------------------------------------------------------------
xref      vss iref vbp  pbias iref vss ota_ref

* ------------------------------------------------------------------------------
* Replica loop on vbp
* ------------------------------------------------------------------------------
* The replica PMOS sources into vbp against the 1 uA sink, so vbp settles
* where the replica, at the OTA's gate and source voltages, carries 1 uA.
xreplica  vdd vbp  vbp  vcm  vcm  vbp     ota_replica

* vbp clamp: NMOS diodes from vdd in a p-well on vdd, 0.40 V at 1.5 uA
xclamp_p  vbp vdd  vdd  vdd  vdd  vdd vdd ota_clamp_p

* ------------------------------------------------------------------------------
* Common-mode feedback on vbn
* ------------------------------------------------------------------------------
xsense    outp sense outn sense vbn zc vss res_sense
xtail     vdd pbias tail pbias vdd        ota_cmfb_tail
xcmfb     tail cmd vbn  sense vcm  vdd    ota_cmfb_pair
xload     vss cmd  vbn  cmd  vss  vdd     ota_cmfb_load

* vbn clamp: NMOS diode in the vbn p-well; device b is held off
xclamp_n  vss vbn  vbn  vbn  vss  vbn vdd ota_clamp_n

.ends ota
