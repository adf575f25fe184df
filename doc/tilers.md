# First integrator: tilers

## 1. Guard ring

The guard-ring tiler tilers/guard_ring.tcl builds a closed ring in Magic from
the edge and corner leaves of one ring type. A p+ ring (ring_p_edge,
ring_p_corner) taps the substrate, and an n+ ring (ring_n_edge, ring_n_corner)
sits in its own n-well. The edge pieces abut on a pitch of 1.00 um, and the
ring band is 0.84 um wide, the least n-well width. The tiler writes the .mag
and a SPICE subcircuit whose one port is the ring, labelled on metal1 over the
first bottom edge piece.

The tiler is run through tilers/lib/run.tcl with the arguments listed below.

| Argument | Meaning |
|---|---|
| type | p or n |
| width, height | inner opening in um, rounded up to whole pitches |
| name | cell name, lower case letters, digits and underscores |
| out_dir | folder of the .mag and .spice |
| leaf_dir | folder of the ring leaves |

    TILER=guard_ring TILER_ARGS="p 80 60 ring_p_large build/tilers build/leaves" \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tilers/lib/run.tcl

The outer size is the opening plus two bands. A rounded size is reported on
standard output. The smallest opening is one pitch for a p+ ring and two
pitches for an n+ ring, because the hole of an n-well ring must keep the n-well
spacing of 1.27 um. A smaller, negative or non-numeric size, an unknown type,
a bad cell name or a missing leaf stops the tiler with an error before anything
is written.

The instances of the sign-off configuration are listed below. Each passes drc
and pex. Their lvs is open in signoff/pending, because the sign-off refuses a
schematic without a device, and tests/test_guard_ring.sh extracts each ring
with Magic instead and checks its one port and that no device is found.

| Cell | Type | Opening | Outer size |
|---|---|---|---|
| ring_p_min | p | 1 x 1 um | 2.68 x 2.68 um |
| ring_n_min | n | 2 x 2 um | 3.68 x 3.68 um |
| ring_n_tall | n | 2 x 24 um | 3.68 x 25.68 um |
| ring_p_large | p | 80 x 60 um | 81.68 x 61.68 um |

## 2. Pair and mirror

The pair tiler tilers/pair.tcl and the mirror tiler tilers/mirror.tcl place the
tiler fingers nfet_unit and pfet_unit (one gate between two contact columns,
at the unit size of doc/devices.md section 7) and the OTA fingers of doc/ota.md
in rows, with a dummy poly stripe (nfet_unit_dummy, pfet_unit_dummy) at each
end of every row. The stripe lies on field, 0.075 um from the diffusion of the
finger beside it, so it keeps the poly pitch of the row without forming a
transistor, and it is left floating. Neighbouring fingers share a contact column, so where the device
changes the column is the common source, and the columns alternate between
source and drain along a row. A run of one device between two others must
therefore hold an even number of fingers, which the tilers check. A finger is
symmetric, and its source and drain are set by the routing alone.

Each row has metal2 tracks below it for the source and drain nets and above
it for the gate nets, and each column or gate pad reaches its track on metal1
through a via. The tracks of several rows are joined by metal3 straps at the
right end. The rows sit inside a guard ring that is the bulk port: a p+ ring
for nfet, an n+ ring with an n-well over the whole array for pfet, and for
nfet_dnw a p+ ring on the isolated p-well inside deep n-well, closed by an n+
ring (port nw) on an n-well band over the edge of the deep n-well. The
subcircuit has one line for each finger, with no multiplier. A dummy transistor
at each row end would cost as much simulation time as a finger, and the
transistor cap of doc/sim_budget.md section 8.5 leaves no room for it.

The arguments are listed below. Both tilers also take the cell name, the
output folder and the leaf folder, and are run through tilers/lib/run.tcl as
the guard-ring tiler is.

| Tiler | Arguments | Ports |
|---|---|---|
| pair | leaf kind, pattern (interdigitated, centroid), fingers of each device | s, da, db, ga, gb, bulk |
| mirror | leaf, ratios such as 1:2:4, fingers per ratio step | s, d0 (reference) to dk, g, bulk |

The leaf kinds are listed below. The bulk port is vss for an nfet array, whose
ring taps the substrate, and b for a pfet array and for an nfet array in deep
n-well, which also has the port nw.

| Kind | Finger leaf | W | L | Bulk |
|---|---|---|---|---|
| nfet | nfet_unit | 10 um | 1 um | substrate, port vss |
| pfet | pfet_unit | 40 um | 0.5 um | n-well, port b |
| nfet_dnw | nfet_unit | 10 um | 1 um | p-well in deep n-well, ports b and nw |
| nfet_dnw_first | nfet_first_unit | 24 um | 2 um | p-well in deep n-well, ports b and nw |
| nfet_dnw_cross | nfet_cross_unit | 23 um | 2 um | p-well in deep n-well, ports b and nw |
| nfet_dnw_out | nfet_out_unit | 60 um | 1 um | p-well in deep n-well, ports b and nw |
| pfet_first | pfet_first_unit | 80 um | 0.5 um | n-well, port b |
| pfet_cross | pfet_cross_unit | 76.665 um | 0.5 um | n-well, port b |
| pfet_out | pfet_out_unit | 240 um | 0.5 um | n-well, port b |

Each finger leaf has a dummy leaf of the same name ending in _dummy (the unit
fingers nfet_unit_dummy and pfet_unit_dummy). The sizes are set in
leaves/lib/units.tcl.

The finger orders of the pair are listed below.

| Pattern | Order |
|---|---|
| pair, interdigitated | drain-sharing doubles AABB...; an odd count puts a single finger of each device at the ends (A BBAA ... B) |
| pair, centroid, 2 fingers each | one row ABBA |
| pair, centroid, 4 or more fingers each | two rows in ABBA order, the second the first reversed, so that both devices are point-symmetric |

The mirror places its devices in one row. A row that reads the same from both
ends puts every centroid at its centre. Under the sharing rule such a row
exists when every count is even and at most two devices have a count of 2 mod
4 (an odd number of doubles). Of these two, the device with more fingers takes
a single finger at each end, the reference on equal counts, and the other takes
the centre double. The remaining doubles are split evenly between the two
halves and interleaved, and the second half is the first reversed. A 1:1 mirror
with 2 fingers per step is thus placed as d0 d1 d1 d0.

Where no symmetric row exists, a depth-first search over every row that the
sharing rule allows looks for one in which all centroids are equal. It
compares, in whole numbers, twice the position sum of each device with its
count times the number of fingers less one, and it is run up to 24 fingers. A
row that it finds is placed. Otherwise the doubles are interleaved, with a
single finger of an odd count at an end. A ratio set with more than two odd
counts has no row under the sharing rule.

The tiler prints the row with its arrangement, and a note on how the row was
chosen. The notes are listed below.

| Arrangement | Note | Example |
|---|---|---|
| common-centroid | symmetric row, every centroid at the centre | 1:1, 2 fingers per step |
| common-centroid | no symmetric row exists, this row was found by search and has equal centroids | 1:3:3, 2 fingers per step |
| interleaved | no common-centroid row exists, because an odd count cannot be centred in a row of even length | 1:1, 1 or 3 fingers per step |
| interleaved | no common-centroid row exists (exhaustive search) | 1:2:4, 1 finger per step |
| interleaved | no symmetric row exists, and rows of more than 24 fingers are not searched | 1:2:2, 5 fingers per step |

Where one device takes the ends, its single end fingers sit next to the
dummy stripes, with a drain column at the row end. In the 1:1 instances this
is the reference d0.

The rows of the test cases of tests/test_tilers.sh and the centroid test of
each are listed below, from `bash tests/run.sh tilers` at commit 8ca0a89. An
interleaved row must fail the centroid test.

| Ratios | Fingers per step | Leaf | Row | Centroid test |
|---|---|---|---|---|
| 1:1 | 1 | nfet | d0 d1 | fails, 1,360 nm |
| 1:1 | 2 | nfet | d0 d1 d1 d0 | passes, 0.000 nm |
| 1:1 | 3 | nfet | d0 d0 d0 d1 d1 d1 | fails, 4,080 nm |
| 2:2 | 1 | pfet | d0 d1 d1 d0 | passes, 0.000 nm |
| 1:3 | 2 | nfet_dnw | d1 d1 d1 d0 d0 d1 d1 d1 | passes, 0.000 nm |
| 3:1 | 2 | pfet | d0 d0 d0 d1 d1 d0 d0 d0 | passes, 0.000 nm |
| 1:2:4 | 2 | nfet | d2 d2 d1 d1 d2 d2 d0 d0 d2 d2 d1 d1 d2 d2 | passes, 0.000 nm |
| 1:3:3 | 2 | nfet | d1 d1 d2 d2 d2 d2 d0 d0 d1 d1 d1 d1 d2 d2 | passes, 0.000 nm |
| 1:2:4 | 1 | nfet | d0 d2 d2 d1 d1 d2 d2 | fails, 4,760 nm |

The script tests/cases/mirror/sweep.tcl builds the row of every ratio set up
to 25 fingers, with the counts in every order up to 10 fingers. It checks the
finger counts, the sharing rule (column_kinds) and the centroids of each row in
whole numbers, and it checks each claim against a brute-force search over
finger orders. `tclsh tests/cases/mirror/sweep.tcl 10 24 5000` at commit
8ca0a89 found every claim right over 10,155 ratio sets (2,493 placed and
7,662 refused for more than two odd counts), with 2,222 of them (up to 24
fingers) checked by brute force, and the largest search took 3,090 nodes
(counts 6 4 4 4 2 2 2). The test suite runs it with brute force up to 20
fingers.

A common-centroid pair with an odd finger count, a mirror with more than two
odd counts, a ratio or count below one, a count that is not a whole number, an
unknown leaf or pattern and a missing leaf file stop the tiler with an error
before anything is written.

The instances of the sign-off configuration are listed below. Each passes drc,
lvs with sizes and pex, and the centroid test passes on every common-centroid
instance.

| Cell | Tiler | Content | Devices |
|---|---|---|---|
| pair_n_id | pair | nfet, interdigitated, 3 fingers each | 6 |
| pair_p_cc | pair | pfet, common-centroid, 4 fingers each | 8 |
| pair_dnw_cc | pair | nfet in deep n-well, common-centroid, 4 fingers each | 8 |
| mirror_n_124 | mirror | nfet, 1:2:4 with 2 fingers per step, common-centroid | 14 |
| mirror_n_11 | mirror | nfet, 1:1 with 2 fingers per step, common-centroid | 4 |
| mirror_p_11 | mirror | pfet, 1:1 with 2 fingers per step, common-centroid | 4 |

The OTA fingers and the OTA instances are described in the OTA datasheet
(doc/ota.md).

## 3. Centroid test

The check checks/centroid.tcl runs under Magic on a cell's .mag. It flattens
and extracts the cell, assigns each transistor, resistor or MiM capacitor to
the group whose net is on one of its terminals, leaves out dummies (source and
drain, or both ends, on one net), and takes the area-weighted centre of the
gate, body or plate regions of each group. A group is named by one net (ga and
gb for a pair, d0 to dk for a mirror) or by several nets joined by a plus sign
(rp0+tp1_0+...+tp6_0 for the p side of the DAC array). The test fails when two
centres differ by more than one manufacturing grid (5 nm) in x or in y, when a
group has no region, when a device belongs to two groups, when the cell holds
no device, and when the layout cannot be read or extracted.

`make test` runs it on pair_p_cc, pair_dnw_cc, mirror_n_124, mirror_n_11 and
mirror_p_11, on the two sides and on the four roles (R1 and taps of each side)
of res_dac, on the two chains of res_sense and on the two capacitors of
mim_cap1 and mim_small. The
interdigitated pair_n_id has no common centroid and must fail (453 nm), as
must the first segments of the two sense chains alone (1,690 nm) and a single
tap of each side (3,380 nm). The small layouts of
tests/cases/centroid/draw.tcl place one gate of device A at the centre and two
gates each of B and C symmetric about it, so that moving the A gate by one grid
step moves its centroid by exactly one step.

## 4. Resistor array

The resistor-array tiler tilers/resistor_array.tcl places unit segments of one
kind (res_tap_unit or res_sense_unit, doc/devices.md section 8) side by side
on a pitch of 1.69 um, with a dummy segment (res_tap_dummy or
res_sense_dummy, heads tied on metal1) at each end, inside a p+ guard ring that
is the substrate port sub and that also ties the dummies. Every segment is
placed the same way up, and Magic extracts its upper head as the kit terminal
r0 and its lower head as r1, the one terminal that the kit's substrate term
reads. The subcircuit keeps that order, so the extracted and the written
netlists agree terminal for terminal. The modes are listed below.

| Mode | Content | Ports |
|---|---|---|
| series | one chain of n segments from the upper head of the first, joined alternately at the bottom and the top | r0, r1, sub |
| parallel | n segments between two metal1 buses | r0 (upper heads), r1 (lower heads), sub |
| pair | two chains of n segments each in ABBA order, so that both have one centroid | a0, a1, b0, b1, sub |
| dac | n taps and an R1 of n segments in parallel on each side, 4n segments | rp0, rp1, rn0, rn1, tp1_0 to tpn_1, tn1_0 to tnn_1, sub |

The tiler takes the mode, the segment kind (tap or sense), the count, the end
kind (dummy, the default, or series), the cell name, the output folder and the
leaf folder. With the end kind series, the two end positions hold unit
segments instead of dummies and form one more chain e. Their upper heads are
joined by a metal1 strap 0.3 um above the heads, and their lower heads are the
ports e0 and e1, which follow a0 to b1 in the port list. The end segments keep
the same width, length and pitch, so the inner segments see the same
neighbours as with dummies. Links between neighbours run on
metal1 along the heads. Links and buses between segments that are not
neighbours run on metal2 tracks inside the heads, at most two in each row of
heads.

In the dac mode the sides follow p n n p in every group of four, so the two
sides have one centroid. Mirror positions about the centre hold the same side
and the same role, R1 or tap, so the R1 units and the taps of each side also
share that centroid. The roles alternate outwards from the centre, and the taps
of each side are numbered from the left, so tap k of the p side and of the n
side sit two positions apart. Every tap keeps its own two ports, with r0 (port
_0) for the driver and r1 (port _1) for the virtual ground, and the R1 units of
a side are joined on two metal2 tracks, r0 for the input and r1 for the virtual
ground. The substrate term then reads the quiet virtual ground on both sides.
An odd tap count is refused.

A count below one or not a whole number, an odd count for a pair or a DAC
array, an unknown mode, kind or end kind and a missing leaf stop the tiler
with an error before anything is written.

The instances of the sign-off configuration are listed below. Each passes drc,
lvs with sizes and pex, and the centroid test holds the p and n groups of each
to one centroid.

| Cell | Mode | Order | Kit devices | Area |
|---|---|---|---|---|
| res_dac | dac, tap, 6 | tp1 rn tn1 rp tp2 rn tn2 rp tp3 rn tn3 rp rp tn4 rn tp4 rp tn5 rn tp5 rp tn6 rn tp6 | 26 | 4,720 um2 |
| res_sense | pair, sense, 2, ends series | e a b b a e | 6 | 1,195 um2 |

The two arrays hold 32 kit resistor devices, dummies and end segments
included, which is the cap of doc/sim_budget.md. The end chain of res_sense
is the resistor of the CMFB zero (doc/integrator.md section 5).

`make arrays` (`bash benches/arrays/run.sh build/arrays`) extracts res_dac,
res_sense and mim_cap1 with `signoff extract`, counts their kit devices and
simulates them at tt, each resistor with 1 mV across it and its r1 end at
0.4495 V, and each cap1 capacitor in an AC analysis at 1 kHz with its top
plate driven and every other port held. The checks of benches/arrays/check.tcl
fail beyond 1 % of the design value, when R1 differs by more than 1 % from
the six taps of its side in parallel, when a count differs, when the two
arrays hold more than 32 resistor devices, when any kit device carries m= or
mult= (ngspice drops both on these passives), and when a unit of res_dac runs
from a port ending in 1 to one ending in 0. The end chain of res_sense is held
to two sense segments, 500 kOhm, in the same way. Table 4.1 gives the figures
of `make arrays` at commit 32393a6, and the end chain from the same bench in
`make test` at commit 4d26670.

| Figure | p side | n side | Design | Check |
|---|---|---|---|---|
| each tap | 294.596 kOhm | 294.596 kOhm | 294.6 kOhm | -0.001 %, passes |
| R1 | 49.0994 kOhm | 49.0994 kOhm | 49.10 kOhm, and the six taps in parallel | -0.001 % and +0.000 %, passes |
| sense resistor | 500.002 kOhm | 500.002 kOhm | 500 kOhm | +0.000 %, passes |
| end chain of res_sense | 500.002 kOhm | | 500 kOhm | +0.000 %, passes |
| cap1 | 15.4087 pF | 15.4154 pF | 15.27 pF | +0.91 % and +0.95 %, passes |
| kit devices | 26 in res_dac, 6 in res_sense, 102 in mim_cap1 | | 26, 6, 102, at most 32 resistors | passes |
| multipliers, reversed units | 0, 0 | | 0, 0 | passes |

The resistors agree with their leaves to the printed digits, because the
extraction for sign-off carries wiring capacitance and no wiring resistance.
The cap1 capacitors read 0.9 % above 15.27 pF, of which 0.56 % is the
plate-to-plate wiring of each tile (doc/devices.md section 9) and the rest the
wiring between the plates in the array. They pass within the 1 % limit with
little margin, and the routing of the integrator will add to them, so the
integrator datasheet must take cap1 from its own extraction.

## 5. MiM array

The MiM-array tiler tilers/mim_array.tcl builds two capacitors a and b of n
tiles each from the mim_tile leaf, in four rows of n/2 tiles in ABBA order, so
that both capacitors have their centroid at the centre of the array. A ring of
tiles surrounds the rows. With the ring kind dummy, the default, these are
dummy tiles (mim_tile_dummy, whose bottom plate runs out to a via3 that ties
it to its top plate), each with its tab turned away from the array, and their
plates are joined on metal3 around the ring and form the port dum.

With the ring kind capacitor the ring is a third capacitor of the same tiles.
Its leaf, mim_tile_ring, runs the top plate out on metal4 past the bottom
plate's rim to a via4 and a metal5 pad 1.5 um outside the tile, turned away
from the array. A metal5 ring 1.6 um wide joins the pads, and a metal5 spur at
mid-height takes it to a metal4 line right of the b lines, the port rt. The
bottom plates stay joined on metal3 around the ring as the port rb. The inner
tiles see the same neighbours in both kinds.

Tiles of a row sit 1.6 um apart, and their bottom plates are joined on metal3.
Neighbours on different nets keep metal3 at least 1.34 um from the other
capacitor. Rows sit 2.6 um apart. Each tile's top-plate contact strip runs up
on metal4 to a bus in the gap above its row, and a metal3 tab of its bottom
plate runs down to a via2 on a metal2 bus in the gap below. The buses of
capacitor a run out to the left, those of b to the right, where vertical lines
join the two rows of each capacitor (metal4 for the top plates, metal2 for the
bottom plates). Each capacitor has its own bottom plate, because the two cap1
capacitors of the integrator share no node.

| Port | Content |
|---|---|
| ta, ba | top and bottom plate of capacitor a |
| tb, bb | top and bottom plate of capacitor b |
| dum | dummy tiles, both plates (ring kind dummy) |
| rb, rt | bottom and top plates of the ring capacitor (ring kind capacitor) |

The tiler takes the tile count of each capacitor, the ring kind (dummy or
capacitor), the cell name, the output folder and the leaf folder. A count
below two, an odd count, an unknown ring kind and a missing leaf stop it with
an error before anything is written.

The instances of the sign-off configuration are listed below. Each passes drc,
lvs with sizes and pex, and the centroid test finds the centroids of the two
capacitors of mim_cap1 and of mim_small equal to 0.001 nm.

| Cell | Tiles each | Ring | Size |
|---|---|---|---|
| mim_cap1 | 30 | 42 dummy tiles | 303.0 x 110.1 um, 33,359 um2 |
| mim_small | 4 | 16 dummy tiles | 76.7 x 110.1 um, 8,445 um2 |
| ota_c1 | 2 | 14 tiles as a capacitor, 7.13 pF | 61.0 x 112.4 um, 6,858 um2 |

`signoff extract signoff/integrator.toml mim_cap1` extracted the cap1 array,
102 devices and 15 wiring capacitors, in 1.35 s and 1.70 s of wall time in two
runs at commit f24cb2c on this machine (2.0 s in two runs before it, on the same
layout).

The fault 'one MiM tile opened' (tests/faults/mim_tile_opened.patch) leaves
out the metal4 link of the first tile of the first row, so that its top plate
floats. It is a [[fault]] of the sign-off configuration and is caught by lvs on
mim_cap1, which then finds a capacitor whose top plate is on no port.
