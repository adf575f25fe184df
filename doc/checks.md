# First integrator: own layout checks

## 1. Guard-ring and deep n-well rule

Extraction carries no substrate coupling, so a transistor that sits outside its
guard ring, or an NMOS on its own p-well outside deep n-well, would pass lvs and
the benches and still couple to the substrate in silicon. The KLayout rule deck
checks/rings.lydrc therefore checks every transistor of a cell against its
place, as listed below.

| Device in the tiler's netlist | Must sit in |
|---|---|
| nfet whose bulk is vss (or vgnd, gnd, sub) | a closed p+ ring, in or out of deep n-well |
| nfet whose bulk is any other net | a closed p+ ring inside deep n-well |
| pfet | a closed n+ ring |

The devices and their bulk nets come from the cell's SPICE netlist, never from
the layout's net names. A block's netlist is flattened through its
subcircuits, so each bulk is judged by its net in the top cell, and an
instance of a subcircuit that the file does not define, or a subcircuit that
instantiates itself, fails. A gate in deep n-well counts first toward the
nfets whose bulk is not ground, so that one gate never places two devices. With the deep n-well removed the p-well joins the
substrate, and the name of the merged net then depends on label order. A gate
is the overlap of poly and diffusion, typed by its implant, and a ring is
closed when the merged tap of its kind has a hole around the gate. The rule
fails when a listed device is placed wrongly, when the layout holds fewer gates
of a kind than the netlist lists, when the netlist lists no transistor, and
when the GDS or the netlist cannot be read. It prints one line for each group
of devices and a last line with the counts.

    bash checks/rings.sh pair_dnw_cc pair_p_cc pair_n_id mirror_n_124
    bash checks/rings.sh --dir build/blocks --netlist build/blocks/ota.spice ota

checks/rings.sh writes each cell's GDS from its .mag with Magic into build/gds
and runs `klayout -b -r checks/rings.lydrc -rd gds=... -rd netlist=... -rd cell=...`
with the netlist that the tiler wrote beside the layout, or the one given by
--netlist.

## 2. Runs and faults

The results listed below were printed by `bash tests/run.sh rings` at commit
c02b9bc. The faulty copies are made in a scratch folder from the patches of
tests/faults, which are also [[fault]] entries of the sign-off configuration.

| Case | Result |
|---|---|
| pair_dnw_cc, pair_p_cc, pair_n_id, mirror_n_124, ota_ref | pass, every device in place |
| ota with build/blocks/ota.spice | pass, 53 devices listed and placed (10 nfet on vss in deep n-well, 18 nfet_dnw, 25 pfet) |
| pair_dnw_cc from the copy with the deep n-well removed | fails, 8 nfet_dnw outside a closed p+ ring and deep n-well |
| pair_dnw_cc from the copy with the guard ring removed | fails, 8 nfet_dnw outside a closed p+ ring and deep n-well |
| netlist with one more nfet or one pfet than the layout | fails, fewer gates than listed |
| netlist with the bulk on vss over the pair in deep n-well | passes, an nfet on vss may sit in deep n-well |
| netlist with the bulk on vss over the copy with the guard ring removed | fails, 8 nfet outside a closed p+ ring |
| netlist with 5 nfets off ground and 4 on ground over 8 gates in deep n-well | fails, 1 nfet outside a closed p+ ring |
| two-level netlist with the bulk on a non-ground net over a pair without deep n-well | fails, 6 nfet_dnw outside a closed p+ ring and deep n-well |
| netlist instantiating an undefined subcircuit, or a subcircuit that instantiates itself | fails |
| missing or unreadable GDS or netlist, no subcircuit, no transistor | fails |

The faults of the sign-off configuration are listed below, as judged by
`signoff run signoff/integrator.toml` at commit f24cb2c.

| Fault | Expected failure | Result |
|---|---|---|
| guard_ring_removed | own rule | caught |
| dnw_removed | own rule | caught |
| dnw_removed_lvs | lvs of pair_dnw_cc | not caught: Magic names the merged p-well and substrate net b after its label, and lvs still matches; listed in signoff/pending |
| guard_ring_spacing_cut | drc of pair_n_id | caught (difftap.3, 0.27 um) |
| mim_tile_opened | lvs of mim_cap1 | caught |

## 3. Window of a bench figure

checks/figure_window.sh reads the corner lines that `signoff sim` prints
("integ tt: fu_khz=205.52, ...") and checks that one figure lies within a
window at every corner. It prints the least and the greatest value with their
corners, and fails on a value that is no number, on fewer corners than asked,
on an unreadable file and on a bound that is no number.

    bash checks/figure_window.sh FILE FIGURE COUNT LOW HIGH

checks/fu_window.sh runs the integ bench on the extracted integrator at the
five corners and applies the window of 150 kHz to 300 kHz to fu_khz, the
window of the goals on spec.integ_fu_low and spec.integ_fu_high. It stands in
for those goals in the fault cap1_halved_fu_goal, because signoff takes no
fault on a goal. The same reader gives the CMFB margin case
integrator_cmfb_margin (doc/integrator.md section 5). The cases of
tests/test_integrator.sh put a value just past each bound, the extreme first
and last in the file, a garbled value, a missing figure and a missing file.

checks/static_window.sh runs the static noise case on the extracted
integrator at tt and applies the window of -1 dB to +1 dB to static_ratio_db,
the window of the goals on spec.noise_static_low and spec.noise_static_high.
It stands in for those goals in the fault noise_source_doubled
(doc/benches.md section 4).

## 4. Common-centroid test

checks/centroid.tcl flattens and extracts a cell in Magic and compares the
area-weighted centres of the gate, resistor body or MiM plate regions of
device groups. A group is named by one or more nets joined by "+", and a
device joins the group that holds a net on one of its terminals. Dummies,
whose terminals meet on one net, join none. A resistor chain joins its group
whole, because the group is carried on through every net that joins exactly
two resistor ends and nothing else. One end net of a chain therefore names
the chain, whatever its segment count. The test fails when two centres differ
by more than one 5 nm grid in x or in y, when a net is named by two groups,
when two groups reach the same chain net and when a device belongs to two
groups.

The chain cases of tests/test_centroid.sh and the array cases of
tests/test_arrays.sh are listed below. The three-segment
and the a a b b pairs are tiled from copies of tilers/resistor_array.tcl with
the patches of tests/cases/centroid, and their differences match the hand
figures from the 1690 nm segment pitch (`bash tests/run.sh test_centroid` at commit 8d5c791).

| Case | Groups | Result |
|---|---|---|
| res_sense, two segments a chain, a b b a | a0 b0, a1 b1, a0 b0 e0 | pass, 0 nm |
| pair of four segments a chain | a0 b0 | pass, 0 nm |
| pair of three segments a chain, a b b a a b | a0 b0 | fails, 563.333 nm (a third of a pitch) |
| pair of two segments a chain, a a b b | a0 b0 | fails, 3380.000 nm (two pitches) |
| both ends of one chain as two groups | a0 a1 | fails, the chain net lies on both groups |
| one net in two groups | a0+a1 a1 | fails, net a1 named twice |
| res_dac, the two sides | rp0+tp1_0+ ... tp6_0, rn0+tn1_0+ ... tn6_0 | pass, 0 nm |
| mim_cap1 and mim_small | ta tb | pass, 0 nm |

Before the chain rule a group took only the segments on its named nets, so
res_sense with the groups a0 b0 compared one segment of each chain and read
1690 nm apart.
