v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -300 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=Rtop
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
T {equal halves, about 15 ua at tt and at ff 1.98 v} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=Rbot
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l7 lab=VREF}
C {lab_pin.sym} 300 -70 0 0 {name=l8 lab=VSS}
T {holds vref against the kickback of 16 latches} 360 -110 0 0 0.2 0.2 {}
