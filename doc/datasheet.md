# First integrator: datasheet

## 1. Design

The block is the first integrator of a third-order continuous-time
delta-sigma modulator for the audio band (4 MHz clock, 20 Hz to 20 kHz,
oversampling ratio 100) in SKY130 at 1.2 V. It is an active-RC integrator
with an input resistor R1 of 49.10 kOhm and a capacitor cap1 of 15.27 pF on
each side, around an inverter-based pseudo-differential OTA with feedforward
compensation (doc/ota.md). The OTA's NMOS sit in p-wells in deep n-well and
its PMOS in n-wells, and both wells are driven: a replica of the core PMOS
sets the n-well, and the common-mode feedback sets the p-well from two
500 kOhm sense resistors on the outputs. The whole bias is mirrored from a
200 nA reference current. Six DAC taps of 294.6 kOhm each side, driven by
inverters between vrefp and vrefn, feed the 6-tap FIR DAC current into the
virtual grounds (doc/integrator.md). Every device is drawn by the project's
tilers from its own leaf cells, and every figure below is taken after
extraction of the layout with wiring capacitance.

The block integrates the difference between the input and the DAC with a
unity-gain frequency of 1 / (2 pi R1 cap1) = 212 kHz by design (206 kHz after
extraction at tt). The outputs swing about vcm, and the common mode is held at
vcm by the block itself.

## 2. Pins

The pins are listed below in the order of the subcircuit. Every pin is on
metal4 at the edge of the layout (section 4).

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | signal input, through R1 |
| dp1 to dp6 | input | FIR tap bits of the p side, 0 V or vdd |
| dn1 to dn6 | input | FIR tap bits of the n side, the complements of dp1 to dp6 |
| outp, outn | output | integrator outputs, loaded by 6 pF and 200 kOhm each to vcm in every bench |
| vcm | input | common-mode reference, 0.45 V |
| iref | input | 200 nA reference current, sunk by the block from vdd |
| vrefp, vrefn | input | DAC references, 0.90 V and 0 V |
| vdd | supply | 1.2 V |
| vss | supply | ground |

## 3. Specification

The table gives each row of the specification and each stretch row of the
project at the five lock corners (27 C, 1.2 V), with the margin of the worst
value. The binding rows are those of signoff/integrator.limits.toml. The
rows of the modulator bench (current and SNDR) are not measured by the
sign-off run, because ten runs of that bench do not fit the CI time
(doc/modulator.md section 9). Their figures from `signoff sim` are given in
section 5.

<!-- specification table: begin -->
<!-- specification table: end -->

## 4. Layout

The layout is written by blocks/integrator/integrator.tcl from the OTA
layout, the cap1 array, the resistor array and the twelve tap drivers
(doc/integrator.md section 2). The LEF abstract views/integrator.lef gives
its outline as 320.16 um by 293.99 um (94,124 um2, against the 100,000 um2 of
the area row), with the origin 1.20 um right of the left edge, where the
left-hand pins stand out. The pins outp, outn, vcm, iref, vdd and vss lie on
the left edge, and inp, inn, the twelve tap bits, vrefp and vrefn on the
right edge, all on metal4. Metal5 is used only over the OTA's capacitor
array, and every other metal is obstruction in the LEF.

## 5. Measured figures

The figures below come from the benches of doc/modulator.md, doc/benches.md
and doc/ota.md on the extracted integrator, each with its command, corner and
commit.

| Figure | Value | Corner | Command and commit |
|---|---|---|---|
| current from vdd and vrefp, 200 nA reference included | 37.9 uA to 43.3 uA (limit 50 uA) | five corners | `signoff sim signoff/integrator.toml modulator_noise`, 1978c15 (doc/modulator.md Table 8.1) |
| input-referred noise, 20 Hz to 20 kHz | 21.59 uVrms | tt | `signoff sim signoff/integrator.toml noise --corner tt`, 19ea825 |
| modulator SNDR, short form, -6.02 dBFS | 81.45 dB to 84.93 dB (limit 76 dB) | five corners | `signoff sim signoff/integrator.toml modulator_noise`, 1978c15 |
| modulator SNDR, full form, -6.02 dBFS | FULL_SNDR_PLACEHOLDER | tt | `make modulator-full` runs, 19ea825 (doc/modulator.md section 10) |
| peak SNDR, short form | 86.51 dB at -3 dBFS | tt | `signoff sim ... modulator_level --at level=...`, 19ea825 (doc/modulator.md section 11) |
| dynamic range | 89.2 dB | tt | same runs |
| overload level | -1 dBFS | tt | same runs |
| recovery after 2000 clocks of a DC input at 0 dBFS | 38 clocks (limit 100), x1 back in 13 clocks | tt | `signoff sim ... modulator_overload --corner tt`, 9fac2ce (doc/modulator.md section 12) |
| Walden FoM, first integrator's power only | 79.3 fJ to 111.3 fJ | five corners | `signoff sim signoff/integrator.toml modulator_noise`, 1978c15 |

The modulator figures hold the transistor-level first integrator only. The
second and third integrators, the summer, the comparator and the registers
are ideal elements of the bench, so the FoM leaves out their power.

## 6. Views

The views handed over with the block are listed below.

| View | File | Made by | Held by |
|---|---|---|---|
| layout | build/blocks/integrator.mag (GDS from it) | `make blocks` | signoff drc, lvs, pex |
| schematic | build/blocks/integrator.spice | `make blocks` | signoff lvs |
| LEF abstract | views/integrator.lef | `make views` (views/lef.tcl, Magic `lef write -hide`) | signoff lef and rebuilt |
| Verilog-A model | views/integrator.va | hand-written, compiled by OpenVAF | VERILOG_A_PLACEHOLDER |
| xschem symbol | views/integrator.sym, with the testbench views/integrator_tb.sch | hand-drawn | tests/test_xschem.sh (netlisted port list against the subcircuit) |
| datasheet | doc/datasheet.md | the table of section 3 by views/spec_table.tcl | tests/test_views.sh |

The testbench opens with `xschem --rcfile views/xschemrc views/integrator_tb.sch`
from the repository root, and its netlist runs a .op of the built block in
ngspice once `make build` has run and PDK_ROOT is set.

## 7. Known limits

The figures hold at 27 C and 1.2 V. The crossings of temperature and supply
(slow and cold, fast and hot at low supply) have not been run, and the bias
is expected to fail there: forward body bias cannot hold a weak-inversion
current over -40 C to 85 C (plan section 12). The study and the rival bias
are open items.

The listed misses that bear on the block are:

- The halved-cap1 fault reads 83.17 dB at ss_rchigh, so the SNDR row does not
  catch it there (doc/modulator.md section 8). The window on integ.fu_khz
  catches it.
- The schematic run with a 6.25 ns maximum step reads 0.67 dB below the run
  with ngspice's own step, outside the 0.3 dB of the plan (doc/modulator.md
  section 7).
- The driver PMOS at ss with its n-well on vdd carries 1.56 times less than
  the plan's figure, so the driver's n-well is on vrefp (tests/misses).

The rows integrator:spec:sndr and integrator:spec:current stay open in
signoff/pending until the modulator bench fits the sign-off run.
