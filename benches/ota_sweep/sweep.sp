* OTA response against the feedforward current
* ------------------------------------------------------------------------------
* sweep.sp : gain, unity-gain frequency and feedforward figures at tt
* ------------------------------------------------------------------------------

* run.sh writes header.spice (the tt models) and netlist.spice (a copy of the
* OTA schematic with the feedforward widths scaled) beside this deck
.include header.spice
.include netlist.spice
.temp 27

vdd   vdd  0 1.2
vcm   vcm  0 0.45
iref  vdd  iref 200n
xdut inp inn outp outn vcm iref vdd 0 ota

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

* Differential loop closed at DC only
vin   vin  0 dc 0 ac 1
lfb_p fb_p outp 1e6
lfb_n fb_n outn 1e6
cfb_p fb_p 0 1
cfb_n fb_n 0 1
bin_p inp 0 v = v(vcm) + v(vin) / 2 - (v(fb_p) - v(fb_n)) / 2
bin_n inn 0 v = v(vcm) - v(vin) / 2 + (v(fb_p) - v(fb_n)) / 2
.nodeset v(outp)=0.45 v(outn)=0.45

.control
set num_threads=1
op

* Feedforward inverter of the p side: device a of both feedforward pairs
let ff_ua = 1e6 * (@m.xdut.xff_n.xa_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xff_n.xa_2.msky130_fd_pr__nfet_01v8[id])
let gmff_us = 1e6 * (@m.xdut.xff_n.xa_1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xff_n.xa_2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xff_p.xa_1.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xff_p.xa_2.msky130_fd_pr__pfet_01v8[gm])
let gbw_hand_mhz = 1.1 * gmff_us * 1e-6 / (2 * pi * 7p) / 1e6
let vbn_v = v(xdut.vbn)
let main_ua = 1e6 * (@m.xdut.xmain_n.xa_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmain_n.xa_2.msky130_fd_pr__nfet_01v8[id])
let diode_ua = 1e6 * @m.xdut.xdiode_n.xa_1.msky130_fd_pr__nfet_01v8[id]
let cross_ua = 1e6 * @m.xdut.xcross_n.xa_1.msky130_fd_pr__nfet_01v8[id]
let second_ua = 1e6 * @m.xdut.xsecond_n.xa_1.msky130_fd_pr__nfet_01v8[id]
let replica_ua = 1e6 * (@m.xdut.xreplica.xa_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xreplica.xb_1.msky130_fd_pr__pfet_01v8[id])
echo "figure: main_ua = $&main_ua"
echo "figure: diode_ua = $&diode_ua"
echo "figure: cross_ua = $&cross_ua"
echo "figure: second_ua = $&second_ua"
echo "figure: replica_ua = $&replica_ua"
echo "figure: ff_ua = $&ff_ua"
echo "figure: gmff_us = $&gmff_us"
echo "figure: gbw_hand_mhz = $&gbw_hand_mhz"
echo "figure: vbn_v = $&vbn_v"

ac dec 40 10 1g
let gain = -(v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_mag = db(gain)
let phase = 180 / pi * cph(gain)
meas ac gain_db find gain_mag at=10
meas ac unity when gain_mag=0
meas ac phase_unity find phase when gain_mag=0
let gbw_mhz = unity / 1e6
let pm_deg = 180 + phase_unity
echo "figure: gain_db = $&gain_db"
echo "figure: gbw_mhz = $&gbw_mhz"
echo "figure: pm_deg = $&pm_deg"
.endc
.end
