* Tap and sense segments and MiM tile of one corner
* ------------------------------------------------------------------------------
* passives.spice : tap, sense and tile figures of one corner
* ------------------------------------------------------------------------------

* run.sh writes corner.spice (the model header), cells.spice (the extracted
* netlists) and .spiceinit (the corner name) beside this deck
.include corner.spice
.include cells.spice
.temp 27

* ------------------------------------------------------------------------------
* Tap and sense segments
* ------------------------------------------------------------------------------

* 1 mV across, the r1 end at 0.4495 V as on the virtual ground, substrate at 0 V
vtap0 tap0 0 0.4505
vtap1 tap1 0 0.4495
xtap  tap0 tap1 0 res_tap_segment

vsense0 sense0 0 0.4505
vsense1 sense1 0 0.4495
xsense  sense0 sense1 0 res_sense_segment

* ------------------------------------------------------------------------------
* MiM tile
* ------------------------------------------------------------------------------

* Each plate is driven in turn while the other is held at 0 V, so that the
* plate-to-plate and plate-to-substrate parts can be told apart.
vtop1 top1 0 dc 0 ac 1
vbot1 bot1 0 dc 0
xtile1 top1 bot1 mim_tile

vtop2 top2 0 dc 0
vbot2 bot2 0 dc 0 ac 1
xtile2 top2 bot2 mim_tile

.control
set num_threads=1

op
let tap_kohm = (v(tap0) - v(tap1)) / abs(i(vtap1)) / 1k
let sense_kohm = (v(sense0) - v(sense1)) / abs(i(vsense1)) / 1k
echo "figure: tap_sim_kohm_$corner = $&tap_kohm"
echo "figure: sense_sim_kohm_$corner = $&sense_kohm"

ac lin 1 1k 1k
let omega = 2 * pi * frequency
let plates_ff = real(abs(imag(i(vbot1))) / omega / 1f)
let top_sub_ff = real(abs(imag(i(vtop1))) / omega / 1f) - plates_ff
let bot_sub_ff = real(abs(imag(i(vbot2))) / omega / 1f) - plates_ff
echo "figure: tile_sim_ff_$corner = $&plates_ff"
echo "figure: tile_top_sub_ff_$corner = $&top_sub_ff"
echo "figure: tile_bot_sub_ff_$corner = $&bot_sub_ff"
.endc

.end
