v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SEL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=WLEN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RLEN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PRENG}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EVALG}
C {opin.sym} -400 200 0 0 {name=p6 lab=WL}
C {opin.sym} -400 240 0 0 {name=p7 lab=RL}
C {opin.sym} -400 280 0 0 {name=p8 lab=PREN}
C {opin.sym} -400 320 0 0 {name=p9 lab=EVAL}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
T {word and read lines} 0 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 0 0 0 0 {name=xwl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -20 0 0 {name=l12 lab=SEL}
C {lab_pin.sym} -60 20 0 0 {name=l13 lab=WLEN}
C {lab_pin.sym} 60 0 0 0 {name=l14 lab=WL}
T {16 access gates and 16 ff of wire} -40 40 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 0 160 0 0 {name=xrl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 140 0 0 {name=l15 lab=SEL}
C {lab_pin.sym} -60 180 0 0 {name=l16 lab=RLEN}
C {lab_pin.sym} 60 160 0 0 {name=l17 lab=RL}
T {16 trx gates and 16 ff of wire} -40 200 0 0 0.2 0.2 {}
T {every word} 300 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 300 0 0 0 {name=xpren VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 0 0 0 {name=l18 lab=PRENG}
C {lab_pin.sym} 340 0 0 0 {name=l19 lab=PREN}
T {16 tpre gates} 260 40 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 300 160 0 0 {name=xeval VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 160 0 0 {name=l20 lab=EVALG}
C {lab_pin.sym} 340 160 0 0 {name=l21 lab=EVAL}
T {8 te gates} 260 200 0 0 0.2 0.2 {}
