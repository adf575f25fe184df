* tap unit and MiM tile at the corner
* ------------------------------------------------------------------------------
* passives.sp : the tap unit and MiM tile, for the model's corner table
* ------------------------------------------------------------------------------
* The leaves res_tap_segment (the kit's res_xhigh_po, 0.69 um by 93.41 um:
* one DAC tap, and one sixth of R1) and mim_tile (one of the 30 tiles of
* cap1), both at 0.45 V. benches/view/corners.tcl scales R1, the taps and
* cap1 of views/integrator_corners.txt by their ratio to tt.

* ------------------------------------------------------------------------------
* Tap unit and MiM tile
* ------------------------------------------------------------------------------
vunit unit_a 0 dc 0.45
xunit unit_a 0 0 res_tap_segment
vtile tile_a 0 dc 0.45 ac 1
xtile tile_a 0 mim_tile

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let tap_kohm = -0.45 / i(vunit) / 1e3
ac lin 1 1meg 1meg
let tile_ff = abs(imag(i(vtile))) / (2 * pi * 1e6) * 1e15
let tap_kohm = op1.tap_kohm
print tap_kohm tile_ff
.endc
.end
