* Extracted resistor and MiM arrays of the first integrator
* ------------------------------------------------------------------------------
* arrays.spice : DAC, sense and cap1 arrays at tt
* ------------------------------------------------------------------------------

* run.sh writes corner.spice (the model header) and cells.spice (the
* extracted netlists) beside this deck
.include corner.spice
.include cells.spice
.temp 27

* ------------------------------------------------------------------------------
* DAC array
* ------------------------------------------------------------------------------

* 1 mV across every resistor, the r1 end at 0.4495 V as on the virtual
* ground, substrate at 0 V
vrp0     d_rp0     0 0.4505
vrp1     d_rp1     0 0.4495
vrn0     d_rn0     0 0.4505
vrn1     d_rn1     0 0.4495
vtp1_0   d_tp1_0   0 0.4505
vtp1_1   d_tp1_1   0 0.4495
vtp2_0   d_tp2_0   0 0.4505
vtp2_1   d_tp2_1   0 0.4495
vtp3_0   d_tp3_0   0 0.4505
vtp3_1   d_tp3_1   0 0.4495
vtp4_0   d_tp4_0   0 0.4505
vtp4_1   d_tp4_1   0 0.4495
vtp5_0   d_tp5_0   0 0.4505
vtp5_1   d_tp5_1   0 0.4495
vtp6_0   d_tp6_0   0 0.4505
vtp6_1   d_tp6_1   0 0.4495
vtn1_0   d_tn1_0   0 0.4505
vtn1_1   d_tn1_1   0 0.4495
vtn2_0   d_tn2_0   0 0.4505
vtn2_1   d_tn2_1   0 0.4495
vtn3_0   d_tn3_0   0 0.4505
vtn3_1   d_tn3_1   0 0.4495
vtn4_0   d_tn4_0   0 0.4505
vtn4_1   d_tn4_1   0 0.4495
vtn5_0   d_tn5_0   0 0.4505
vtn5_1   d_tn5_1   0 0.4495
vtn6_0   d_tn6_0   0 0.4505
vtn6_1   d_tn6_1   0 0.4495
xdac d_rp0 d_rp1 d_rn0 d_rn1 d_tp1_0 d_tp1_1 d_tp2_0 d_tp2_1 d_tp3_0 d_tp3_1 d_tp4_0 d_tp4_1 d_tp5_0 d_tp5_1 d_tp6_0 d_tp6_1 d_tn1_0 d_tn1_1 d_tn2_0 d_tn2_1 d_tn3_0 d_tn3_1 d_tn4_0 d_tn4_1 d_tn5_0 d_tn5_1 d_tn6_0 d_tn6_1 0 res_dac

* ------------------------------------------------------------------------------
* Sense array
* ------------------------------------------------------------------------------

vsa0     s_a0     0 0.4505
vsa1     s_a1     0 0.4495
vsb0     s_b0     0 0.4505
vsb1     s_b1     0 0.4495
vse0     s_e0     0 0.4505
vse1     s_e1     0 0.4495
xsense s_a0 s_a1 s_b0 s_b1 s_e0 s_e1 0 res_sense

* ------------------------------------------------------------------------------
* cap1 array
* ------------------------------------------------------------------------------

* One copy for each capacitor: its top plate driven, every other port held
* at 0 V, so the current into its bottom plate gives the plate-to-plate
* capacitance with the wiring between the plates
vta_a ca_ta 0 dc 0 ac 1
vba_a ca_ba 0 dc 0
xcap_a ca_ta ca_ba 0 0 0 mim_cap1
vtb_b cb_tb 0 dc 0 ac 1
vbb_b cb_bb 0 dc 0
xcap_b 0 0 cb_tb cb_bb 0 mim_cap1

.control
set num_threads=1
op
let r1_p_kohm = 1e-6 / i(vrp1)
let r1_n_kohm = 1e-6 / i(vrn1)
echo "r1_p_kohm = $&r1_p_kohm"
echo "r1_n_kohm = $&r1_n_kohm"
let tap_p1_kohm = 1e-6 / i(vtp1_1)
echo "tap_p1_kohm = $&tap_p1_kohm"
let tap_p2_kohm = 1e-6 / i(vtp2_1)
echo "tap_p2_kohm = $&tap_p2_kohm"
let tap_p3_kohm = 1e-6 / i(vtp3_1)
echo "tap_p3_kohm = $&tap_p3_kohm"
let tap_p4_kohm = 1e-6 / i(vtp4_1)
echo "tap_p4_kohm = $&tap_p4_kohm"
let tap_p5_kohm = 1e-6 / i(vtp5_1)
echo "tap_p5_kohm = $&tap_p5_kohm"
let tap_p6_kohm = 1e-6 / i(vtp6_1)
echo "tap_p6_kohm = $&tap_p6_kohm"
let tap_n1_kohm = 1e-6 / i(vtn1_1)
echo "tap_n1_kohm = $&tap_n1_kohm"
let tap_n2_kohm = 1e-6 / i(vtn2_1)
echo "tap_n2_kohm = $&tap_n2_kohm"
let tap_n3_kohm = 1e-6 / i(vtn3_1)
echo "tap_n3_kohm = $&tap_n3_kohm"
let tap_n4_kohm = 1e-6 / i(vtn4_1)
echo "tap_n4_kohm = $&tap_n4_kohm"
let tap_n5_kohm = 1e-6 / i(vtn5_1)
echo "tap_n5_kohm = $&tap_n5_kohm"
let tap_n6_kohm = 1e-6 / i(vtn6_1)
echo "tap_n6_kohm = $&tap_n6_kohm"
let sense_p_kohm = 1e-6 / i(vsa1)
let sense_n_kohm = 1e-6 / i(vsb1)
echo "sense_p_kohm = $&sense_p_kohm"
echo "sense_n_kohm = $&sense_n_kohm"
let sense_end_kohm = 1e-6 / i(vse1)
echo "sense_end_kohm = $&sense_end_kohm"
ac lin 1 1k 1k
let cap1_p_pf = real(abs(imag(i(vba_a))) / (2 * pi * frequency) / 1p)
let cap1_n_pf = real(abs(imag(i(vbb_b))) / (2 * pi * frequency) / 1p)
echo "cap1_p_pf = $&cap1_p_pf"
echo "cap1_n_pf = $&cap1_n_pf"
.endc
.end
