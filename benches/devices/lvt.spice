* nfet_01v8_lvt and pfet_01v8_lvt device study
* ------------------------------------------------------------------------------
* lvt.spice : trip point, noise and well junctions of one crossing
* ------------------------------------------------------------------------------

* lvt.tcl writes corner.spice (the .lib line), crossing.spice (.temp and
* vdd_v) and units.spice (the unit finger sizes) beside this deck
.include corner.spice
.include crossing.spice
.include units.spice

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------

* The drain sits on an ideal bias source through a sense source, and a
* noiseless CCVS copies the drain current onto out at 1 V/A for .noise.
.subckt nprobe d g b out l=1 w=10
vsense d dint 0
xdut dint g 0 b sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
+ ad={w*0.36} as={w*0.36} pd={2*(w+0.36)} ps={2*(w+0.36)}
hsense out 0 vsense 1
.ends

.subckt pprobe d g b s out l=1 w=10
vsense d dint 0
xdut dint g s b sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
+ ad={w*0.36} as={w*0.36} pd={2*(w+0.36)} ps={2*(w+0.36)}
hsense out 0 vsense 1
.ends

* ------------------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd_v}

* One unit finger of each kind, input tied to output, wells on their sources
xinvn trip trip 0   0   sky130_fd_pr__nfet_01v8_lvt w={unit_nfet_w} l={unit_nfet_l}
+ ad={unit_nfet_w*0.36} as={unit_nfet_w*0.36}
+ pd={2*(unit_nfet_w+0.36)} ps={2*(unit_nfet_w+0.36)}
xinvp trip trip vdd vdd sky130_fd_pr__pfet_01v8_lvt w={unit_pfet_w} l={unit_pfet_l}
+ ad={unit_pfet_w*0.36} as={unit_pfet_w*0.36}
+ pd={2*(unit_pfet_w+0.36)} ps={2*(unit_pfet_w+0.36)}

* Gate and drain of every probe copy the trip voltage
etrip  tripc 0 trip 0 1
vgn    gn    tripc 0 ac 1
vgp    gp    tripc 0 ac 1
vdn    dn    tripc 0
vdp    dp    tripc 0
vbn0   bn0   0 0
vbp0   bp0   vdd 0

xnu dn gn bn0 onu     nprobe w={unit_nfet_w} l={unit_nfet_l}
xpu dp gp bp0 vdd opu pprobe w={unit_pfet_w} l={unit_pfet_l}

* ------------------------------------------------------------------------------
* Well junctions, 0.3 V of forward bias
* ------------------------------------------------------------------------------

* The p-well to deep n-well diode is probed at 0.3 V forward for 1 um2 of
* junction. Its perimeter term is left out because ngspice 45 reads it as
* zero for perim=1, and its reverse current with the deep n-well on vdd is
* left out because gmin swamps it.
vbn300 bn300 0 0.3
vbp300 bp300 vdd -0.3
xnj dn gn bn300 onj     nprobe w={unit_nfet_w} l={unit_nfet_l}
xpj dp gp bp300 vdd opj pprobe w={unit_pfet_w} l={unit_pfet_l}

xdnw  bn300 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=0

* Source junctions alone, from the kit's own diode models
xsjn bn300 0   sky130_fd_pr__diode_pw2nd_05v5_lvt area={unit_nfet_w*0.36} perim={2*(unit_nfet_w+0.36)}
xsjp vdd bp300 sky130_fd_pr__diode_pd2nw_05v5_lvt area={unit_pfet_w*0.36} perim={2*(unit_pfet_w+0.36)}

* ------------------------------------------------------------------------------
* Weak-inversion slope, VDS = 0.6 V
* ------------------------------------------------------------------------------

vdw   dw   0 0.6
vdwp  dwp  vdd -0.6
vgwn1 gwn1 0 0.10
vgwn2 gwn2 0 0.15
vgwn3 gwn3 0 0.20
vgwp1 gwp1 vdd -0.05
vgwp2 gwp2 vdd -0.10
vgwp3 gwp3 vdd -0.15

xnw1 dw gwn1 bn0 onw1 nprobe w={unit_nfet_w} l={unit_nfet_l}
xnw2 dw gwn2 bn0 onw2 nprobe w={unit_nfet_w} l={unit_nfet_l}
xnw3 dw gwn3 bn0 onw3 nprobe w={unit_nfet_w} l={unit_nfet_l}
xpw1 dwp gwp1 bp0 vdd opw1 pprobe w={unit_pfet_w} l={unit_pfet_l}
xpw2 dwp gwp2 bp0 vdd opw2 pprobe w={unit_pfet_w} l={unit_pfet_l}
xpw3 dwp gwp3 bp0 vdd opw3 pprobe w={unit_pfet_w} l={unit_pfet_l}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit
op
setplot op1
let vdd_v = v(vdd)
let vtrip = v(trip)
print vdd_v vtrip

* Trip point, per um of width
let isn = 1
foreach type nfet pfet
  if isn
    set pre = n
    set src = vgn
  else
    set pre = p
    set src = vgp
  end
  setplot op1
  set inst = m.x{$pre}u.xdut.msky130_fd_pr__{$type}_01v8_lvt
  let {$type}_w_um = @{$inst}[w] * 1e6
  let {$type}_l_um = @{$inst}[l] * 1e6
  let {$type}_id_per_um = abs(@{$inst}[id]) / {$type}_w_um
  let {$type}_gm_id = @{$inst}[gm] / abs(@{$inst}[id])
  let area = {$type}_w_um * {$type}_l_um
  set area = "$&area"
  print {$type}_w_um {$type}_l_um {$type}_id_per_um {$type}_gm_id

  * Flicker noise at 1 kHz, referred to the gate, times W L
  noise v(o{$pre}u) $src lin 1 1000 1000 1
  let gain = onoise_spectrum / inoise_spectrum
  let vfl = onoise.{$inst}.1overf / gain
  let {$type}_flicker_1k = vfl * vfl * $area
  print {$type}_flicker_1k
  destroy
  let isn = 0
end

* Junction current of the probe at 0.3 V of forward bias, per um of width
setplot op1
let nfet_junction_per_um = (@m.xnj.xdut.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xnj.xdut.msky130_fd_pr__nfet_01v8_lvt[ibd]) / nfet_w_um
let pfet_junction_per_um = (@m.xpj.xdut.msky130_fd_pr__pfet_01v8_lvt[ibs] + @m.xpj.xdut.msky130_fd_pr__pfet_01v8_lvt[ibd]) / pfet_w_um
let nfet_source_junction = @d.xsjn.dsky130_fd_pr__diode_pw2nd_05v5_lvt[id]
let pfet_source_junction = @d.xsjp.dsky130_fd_pr__diode_pd2nw_05v5_lvt[id]
let pw2dn_forward_area = @d.xdnw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
print nfet_junction_per_um pfet_junction_per_um nfet_source_junction pfet_source_junction
print pw2dn_forward_area

* Weak-inversion currents and gm/Id at the middle gate voltage
let nfet_weak_vgs1 = v(gwn1)
let nfet_weak_vgs3 = v(gwn3)
let nfet_weak_id1 = abs(@m.xnw1.xdut.msky130_fd_pr__nfet_01v8_lvt[id])
let nfet_weak_id3 = abs(@m.xnw3.xdut.msky130_fd_pr__nfet_01v8_lvt[id])
let nfet_weak_gm_id = @m.xnw2.xdut.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xnw2.xdut.msky130_fd_pr__nfet_01v8_lvt[id])
let pfet_weak_vgs1 = v(vdd) - v(gwp1)
let pfet_weak_vgs3 = v(vdd) - v(gwp3)
let pfet_weak_id1 = abs(@m.xpw1.xdut.msky130_fd_pr__pfet_01v8_lvt[id])
let pfet_weak_id3 = abs(@m.xpw3.xdut.msky130_fd_pr__pfet_01v8_lvt[id])
let pfet_weak_gm_id = @m.xpw2.xdut.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xpw2.xdut.msky130_fd_pr__pfet_01v8_lvt[id])
print nfet_weak_vgs1 nfet_weak_vgs3 nfet_weak_id1 nfet_weak_id3 nfet_weak_gm_id
print pfet_weak_vgs1 pfet_weak_vgs3 pfet_weak_id1 pfet_weak_id3 pfet_weak_gm_id
echo "end = 1"
.endc

.end
