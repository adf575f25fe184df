v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* integrator.sym : symbol of the first integrator
* ------------------------------------------------------------------------------
* The block has no xschem schematic, so spice_primitive is set to keep xschem
* from writing an empty .subckt integrator over the one of the block netlist.
* The pins follow the port order of that .subckt through sim_pinnumber.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 -120 180 120 180 {}
L 4 -120 -180 -120 180 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -60 -200 -60 -180 {}
L 4 -20 -200 -20 -180 {}
L 4 20 -200 20 -180 {}
L 4 60 -200 60 -180 {}
L 4 -20 180 -20 200 {}
L 4 20 180 20 200 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=inp dir=in sim_pinnumber=1}
B 5 -142.5 -122.5 -137.5 -117.5 {name=inn dir=in sim_pinnumber=2}
B 5 -142.5 -82.5 -137.5 -77.5 {name=dp1 dir=in sim_pinnumber=3}
B 5 -142.5 -62.5 -137.5 -57.5 {name=dp2 dir=in sim_pinnumber=4}
B 5 -142.5 -42.5 -137.5 -37.5 {name=dp3 dir=in sim_pinnumber=5}
B 5 -142.5 -22.5 -137.5 -17.5 {name=dp4 dir=in sim_pinnumber=6}
B 5 -142.5 -2.5 -137.5 2.5 {name=dp5 dir=in sim_pinnumber=7}
B 5 -142.5 17.5 -137.5 22.5 {name=dp6 dir=in sim_pinnumber=8}
B 5 -142.5 57.5 -137.5 62.5 {name=dn1 dir=in sim_pinnumber=9}
B 5 -142.5 77.5 -137.5 82.5 {name=dn2 dir=in sim_pinnumber=10}
B 5 -142.5 97.5 -137.5 102.5 {name=dn3 dir=in sim_pinnumber=11}
B 5 -142.5 117.5 -137.5 122.5 {name=dn4 dir=in sim_pinnumber=12}
B 5 -142.5 137.5 -137.5 142.5 {name=dn5 dir=in sim_pinnumber=13}
B 5 -142.5 157.5 -137.5 162.5 {name=dn6 dir=in sim_pinnumber=14}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out sim_pinnumber=15}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out sim_pinnumber=16}
B 5 57.5 -202.5 62.5 -197.5 {name=vcm dir=in sim_pinnumber=17}
B 5 -22.5 -202.5 -17.5 -197.5 {name=iref dir=in sim_pinnumber=18}
B 5 17.5 -202.5 22.5 -197.5 {name=vrefp dir=in sim_pinnumber=19}
B 5 -22.5 197.5 -17.5 202.5 {name=vrefn dir=in sim_pinnumber=20}
B 5 -62.5 -202.5 -57.5 -197.5 {name=vdd dir=inout sim_pinnumber=21}
B 5 17.5 197.5 22.5 202.5 {name=vss dir=inout sim_pinnumber=22}
T {inp} -115 -146 0 0 0.2 0.2 {}
T {inn} -115 -126 0 0 0.2 0.2 {}
T {dp1} -115 -86 0 0 0.2 0.2 {}
T {dp2} -115 -66 0 0 0.2 0.2 {}
T {dp3} -115 -46 0 0 0.2 0.2 {}
T {dp4} -115 -26 0 0 0.2 0.2 {}
T {dp5} -115 -6 0 0 0.2 0.2 {}
T {dp6} -115 14 0 0 0.2 0.2 {}
T {dn1} -115 54 0 0 0.2 0.2 {}
T {dn2} -115 74 0 0 0.2 0.2 {}
T {dn3} -115 94 0 0 0.2 0.2 {}
T {dn4} -115 114 0 0 0.2 0.2 {}
T {dn5} -115 134 0 0 0.2 0.2 {}
T {dn6} -115 154 0 0 0.2 0.2 {}
T {outp} 115 -26 0 1 0.2 0.2 {}
T {outn} 115 14 0 1 0.2 0.2 {}
T {vdd} -60 -176 0 0 0.2 0.2 {hcenter=true}
T {iref} -20 -176 0 0 0.2 0.2 {hcenter=true}
T {vrefp} 20 -176 0 0 0.2 0.2 {hcenter=true}
T {vcm} 60 -176 0 0 0.2 0.2 {hcenter=true}
T {vrefn} -20 162 0 0 0.2 0.2 {hcenter=true}
T {vss} 20 162 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 0 0 0 0.25 0.25 {hcenter=true}
