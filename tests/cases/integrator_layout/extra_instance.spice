* ------------------------------------------------------------------------------
* extra_instance.spice : integrator with a driver the floorplan lacks
* ------------------------------------------------------------------------------
.subckt integrator inp inn dp1 dp2 dp3 dp4 dp5 dp6 dn1 dn2 dn3 dn4 dn5 dn6
+ outp outn vcm iref vrefp vrefn vdd vss

* ------------------------------------------------------------------------------
* OTA and cap1, top plates on the virtual grounds
* ------------------------------------------------------------------------------
xota     vgp  vgn  outp outn vcm iref vdd vss ota
xcap1    vgp  outp vgn  outn vss               mim_cap1

* ------------------------------------------------------------------------------
* R1 and the six taps of each side; the *_1 ends face the virtual grounds
* ------------------------------------------------------------------------------
xres     inp  vgp  inn  vgn
+        tp1  vgp  tp2  vgp  tp3  vgp  tp4  vgp  tp5  vgp  tp6  vgp
+        tn1  vgn  tn2  vgn  tn3  vgn  tn4  vgn  tn5  vgn  tn6  vgn
+        vss  res_dac

* ------------------------------------------------------------------------------
* DAC drivers: one inverter for each tap between vrefp and vrefn
* ------------------------------------------------------------------------------
xdrv_n1  vrefn tp1 tn1 dp1 dn1 vss    dac_n
xdrv_p1  vrefp tp1 tn1 dp1 dn1 vrefp  dac_p
xdrv_n2  vrefn tp2 tn2 dp2 dn2 vss    dac_n
xdrv_p2  vrefp tp2 tn2 dp2 dn2 vrefp  dac_p
xdrv_n3  vrefn tp3 tn3 dp3 dn3 vss    dac_n
xdrv_p3  vrefp tp3 tn3 dp3 dn3 vrefp  dac_p
xdrv_n4  vrefn tp4 tn4 dp4 dn4 vss    dac_n
xdrv_p4  vrefp tp4 tn4 dp4 dn4 vrefp  dac_p
xdrv_n5  vrefn tp5 tn5 dp5 dn5 vss    dac_n
xdrv_p5  vrefp tp5 tn5 dp5 dn5 vrefp  dac_p
xdrv_n6  vrefn tp6 tn6 dp6 dn6 vss    dac_n
xdrv_p6  vrefp tp6 tn6 dp6 dn6 vrefp  dac_p

xdrv_n7  vrefn tp6 tn6 dp6 dn6 vss    dac_n
.ends integrator
