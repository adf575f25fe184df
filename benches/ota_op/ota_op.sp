* OTA operating point, common-mode and feedforward transconductance
* ------------------------------------------------------------------------------
* ota_op.sp : bias, current and transconductance figures of the OTA
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* The reference current has its own supply, so that i(vdd) is the OTA's own.
vdd   vdd  0 {vdd}
vsref sref 0 {vdd}
vcm   vcm  0 0.45
iref  sref iref 200n

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xdut inp inn outp outn vcm iref vdd 0 ota

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

* Outputs held at their operating point for AC through 1 F, the current
* into each output read in the zero-volt sources
vsc_p outp scp 0
vsc_n outn scn 0
csc_p scp vcm 1
csc_n scn vcm 1

* ------------------------------------------------------------------------------
* Inputs: differential loop closed at DC only, differential or common AC
* ------------------------------------------------------------------------------
vdiff vdiff 0 dc 0 ac 0
vcom  vcom  0 dc 0 ac 0
lfb_p fb_p outp 1e6
lfb_n fb_n outn 1e6
cfb_p fb_p 0 1
cfb_n fb_n 0 1
bin_p inp 0 v = v(vcm) + v(vcom) + v(vdiff) / 2 - (v(fb_p) - v(fb_n)) / 2
bin_n inn 0 v = v(vcm) + v(vcom) - v(vdiff) / 2 + (v(fb_p) - v(fb_n)) / 2

.nodeset v(outp)=0.45 v(outn)=0.45

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let vbn_v = v(xdut.vbn)
let vbp_v = v(xdut.vbp)
let fbb_n_v = v(xdut.vbn)
let fbb_p_v = v(vdd) - v(xdut.vbp)
let vocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let idd_ua = -1e6 * i(vdd)
let ratio = -i(vdd) / 200n
print vbn_v vbp_v fbb_n_v fbb_p_v vocm_mv idd_ua ratio

* Common mode: the current that each output sources for 1 V on both inputs.
* A positive figure means that the outputs rise with the inputs.
alter vcom ac = 1
ac lin 1 10 10
let gmcm_us = 1e6 * real((i(vsc_p) + i(vsc_n)) / 2)
print gmcm_us

* Feedforward: at 20 MHz the two-stage path is about 90 deg behind and a
* hundredth of the feedforward path, so the real part of the differential
* transconductance is gmff.
alter vcom ac = 0
alter vdiff ac = 1
ac lin 1 20meg 20meg
let gmff_us = -1e6 * real(i(vsc_p) - i(vsc_n))
let gmcm_ratio = ac1.gmcm_us / gmff_us
let gbw_hand_mhz = 1.1 * gmff_us * 1e-6 / (2 * pi * 7p) / 1e6
print gmff_us gmcm_ratio gbw_hand_mhz
.endc
.end
