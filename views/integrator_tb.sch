v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* integrator_tb.sch : operating point of the first integrator
* ------------------------------------------------------------------------------
* Open it from the repository root with
* xschem --rcfile views/xschemrc views/integrator_tb.sch
* so that integrator.sym is found in views/. The code block reads the block
* netlist that make writes to build/blocks/integrator.spice.
}
G {}
K {}
V {}
S {}
E {}
T {Testbench of the first integrator} -900 -680 0 0 0.6 0.6 {}
T {Supplies and references} -900 -580 0 0 0.4 0.4 {}
T {Input around vcm} -900 -340 0 0 0.4 0.4 {}
T {Tap bits, three high and three low on each side} -900 -100 0 0 0.4 0.4 {}
T {Loads} 280 -220 0 0 0.4 0.4 {}
C {integrator.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -140 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 -120 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 -80 0 0 {name=p3 sig_type=std_logic lab=dp1}
C {lab_pin.sym} -140 -60 0 0 {name=p4 sig_type=std_logic lab=dp2}
C {lab_pin.sym} -140 -40 0 0 {name=p5 sig_type=std_logic lab=dp3}
C {lab_pin.sym} -140 -20 0 0 {name=p6 sig_type=std_logic lab=dp4}
C {lab_pin.sym} -140 0 0 0 {name=p7 sig_type=std_logic lab=dp5}
C {lab_pin.sym} -140 20 0 0 {name=p8 sig_type=std_logic lab=dp6}
C {lab_pin.sym} -140 60 0 0 {name=p9 sig_type=std_logic lab=dn1}
C {lab_pin.sym} -140 80 0 0 {name=p10 sig_type=std_logic lab=dn2}
C {lab_pin.sym} -140 100 0 0 {name=p11 sig_type=std_logic lab=dn3}
C {lab_pin.sym} -140 120 0 0 {name=p12 sig_type=std_logic lab=dn4}
C {lab_pin.sym} -140 140 0 0 {name=p13 sig_type=std_logic lab=dn5}
C {lab_pin.sym} -140 160 0 0 {name=p14 sig_type=std_logic lab=dn6}
C {lab_pin.sym} 140 -20 0 1 {name=p15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 20 0 1 {name=p16 sig_type=std_logic lab=outn}
C {lab_pin.sym} -60 -200 1 0 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 1 0 {name=p18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -200 1 0 {name=p19 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 60 -200 1 0 {name=p20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 200 3 0 {name=p21 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 200 3 0 {name=p22 sig_type=std_logic lab=vss}
C {vsource.sym} -900 -460 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -900 -490 0 0 {name=p23 sig_type=std_logic lab=vdd}
C {gnd.sym} -900 -430 0 0 {name=l1 lab=GND}
C {vsource.sym} -780 -460 0 0 {name=vrefp value=0.9 savecurrent=false}
C {lab_pin.sym} -780 -490 0 0 {name=p24 sig_type=std_logic lab=vrefp}
C {gnd.sym} -780 -430 0 0 {name=l2 lab=GND}
C {vsource.sym} -660 -460 0 0 {name=vrefn value=0 savecurrent=false}
C {lab_pin.sym} -660 -490 0 0 {name=p25 sig_type=std_logic lab=vrefn}
C {gnd.sym} -660 -430 0 0 {name=l3 lab=GND}
C {vsource.sym} -540 -460 0 0 {name=vcm value=0.45 savecurrent=false}
C {lab_pin.sym} -540 -490 0 0 {name=p26 sig_type=std_logic lab=vcm}
C {gnd.sym} -540 -430 0 0 {name=l4 lab=GND}
C {vsource.sym} -420 -460 0 0 {name=vss value=0 savecurrent=false}
C {lab_pin.sym} -420 -490 0 0 {name=p27 sig_type=std_logic lab=vss}
C {gnd.sym} -420 -430 0 0 {name=l5 lab=GND}
C {isource.sym} -300 -460 0 0 {name=iref value=200n}
C {lab_pin.sym} -300 -490 0 0 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -430 0 0 {name=p29 sig_type=std_logic lab=iref}
C {vsource.sym} -900 -240 0 0 {name=vinp value="\{vin / 2\}" savecurrent=false}
C {lab_pin.sym} -900 -270 0 0 {name=p30 sig_type=std_logic lab=inp}
C {lab_pin.sym} -900 -210 0 0 {name=p31 sig_type=std_logic lab=vcm}
C {vsource.sym} -780 -240 0 0 {name=vinn value="\{-vin / 2\}" savecurrent=false}
C {lab_pin.sym} -780 -270 0 0 {name=p32 sig_type=std_logic lab=inn}
C {lab_pin.sym} -780 -210 0 0 {name=p33 sig_type=std_logic lab=vcm}
C {vsource.sym} -900 0 0 0 {name=vdp1 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -900 -30 0 0 {name=p34 sig_type=std_logic lab=dp1}
C {gnd.sym} -900 30 0 0 {name=l6 lab=GND}
C {vsource.sym} -780 0 0 0 {name=vdp2 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -780 -30 0 0 {name=p35 sig_type=std_logic lab=dp2}
C {gnd.sym} -780 30 0 0 {name=l7 lab=GND}
C {vsource.sym} -660 0 0 0 {name=vdp3 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -660 -30 0 0 {name=p36 sig_type=std_logic lab=dp3}
C {gnd.sym} -660 30 0 0 {name=l8 lab=GND}
C {vsource.sym} -540 0 0 0 {name=vdp4 value=0 savecurrent=false}
C {lab_pin.sym} -540 -30 0 0 {name=p37 sig_type=std_logic lab=dp4}
C {gnd.sym} -540 30 0 0 {name=l9 lab=GND}
C {vsource.sym} -420 0 0 0 {name=vdp5 value=0 savecurrent=false}
C {lab_pin.sym} -420 -30 0 0 {name=p38 sig_type=std_logic lab=dp5}
C {gnd.sym} -420 30 0 0 {name=l10 lab=GND}
C {vsource.sym} -300 0 0 0 {name=vdp6 value=0 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=p39 sig_type=std_logic lab=dp6}
C {gnd.sym} -300 30 0 0 {name=l11 lab=GND}
C {vsource.sym} -900 200 0 0 {name=vdn1 value=0 savecurrent=false}
C {lab_pin.sym} -900 170 0 0 {name=p40 sig_type=std_logic lab=dn1}
C {gnd.sym} -900 230 0 0 {name=l12 lab=GND}
C {vsource.sym} -780 200 0 0 {name=vdn2 value=0 savecurrent=false}
C {lab_pin.sym} -780 170 0 0 {name=p41 sig_type=std_logic lab=dn2}
C {gnd.sym} -780 230 0 0 {name=l13 lab=GND}
C {vsource.sym} -660 200 0 0 {name=vdn3 value=0 savecurrent=false}
C {lab_pin.sym} -660 170 0 0 {name=p42 sig_type=std_logic lab=dn3}
C {gnd.sym} -660 230 0 0 {name=l14 lab=GND}
C {vsource.sym} -540 200 0 0 {name=vdn4 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -540 170 0 0 {name=p43 sig_type=std_logic lab=dn4}
C {gnd.sym} -540 230 0 0 {name=l15 lab=GND}
C {vsource.sym} -420 200 0 0 {name=vdn5 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -420 170 0 0 {name=p44 sig_type=std_logic lab=dn5}
C {gnd.sym} -420 230 0 0 {name=l16 lab=GND}
C {vsource.sym} -300 200 0 0 {name=vdn6 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=p45 sig_type=std_logic lab=dn6}
C {gnd.sym} -300 230 0 0 {name=l17 lab=GND}
C {capa.sym} 320 -120 0 0 {name=cload_p m=1 value=6p}
C {lab_pin.sym} 320 -150 0 0 {name=p46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -90 0 0 {name=p47 sig_type=std_logic lab=vcm}
C {res.sym} 440 -120 0 0 {name=rload_p m=1 value=200k}
C {lab_pin.sym} 440 -150 0 0 {name=p48 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 -90 0 0 {name=p49 sig_type=std_logic lab=vcm}
C {capa.sym} 320 120 0 0 {name=cload_n m=1 value=6p}
C {lab_pin.sym} 320 90 0 0 {name=p50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 150 0 0 {name=p51 sig_type=std_logic lab=vcm}
C {res.sym} 440 120 0 0 {name=rload_n m=1 value=200k}
C {lab_pin.sym} 440 90 0 0 {name=p52 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 150 0 0 {name=p53 sig_type=std_logic lab=vcm}
C {code_shown.sym} 620 -460 0 0 {name=setup only_toplevel=false value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file normalize [xschem get current_dirname]/../build/blocks/integrator.spice]
.param vdd = 1.2
.param vin = 0
.temp 27

.control
op
print v(outp) v(outn) v(outp)-v(outn) i(vdd)
.endc
)"}
