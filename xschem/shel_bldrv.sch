v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=D1}
C {ipin.sym} -600 40 0 0 {name=p2 lab=D0}
C {ipin.sym} -600 80 0 0 {name=p3 lab=WB1}
C {ipin.sym} -600 120 0 0 {name=p4 lab=WB0}
C {ipin.sym} -600 160 0 0 {name=p5 lab=BLPRE}
C {ipin.sym} -600 200 0 0 {name=p6 lab=SRCHEN}
C {ipin.sym} -600 240 0 0 {name=p7 lab=WREN}
C {ipin.sym} -600 280 0 0 {name=p8 lab=REF}
C {ipin.sym} -600 320 0 0 {name=p9 lab=RDLAT}
C {iopin.sym} -600 360 0 0 {name=p10 lab=BL}
C {iopin.sym} -600 400 0 0 {name=p11 lab=BLB}
C {iopin.sym} -600 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 480 0 0 {name=p13 lab=VSS}
T {data source} -300 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} -300 0 0 0 {name=xsel1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -20 0 0 {name=l14 lab=D1}
C {lab_pin.sym} -340 20 0 0 {name=l15 lab=WB1}
C {lab_pin.sym} -340 60 0 0 {name=l16 lab=REF}
C {lab_pin.sym} -260 0 0 0 {name=l17 lab=B1}
C {sky130_stdcells/mux2_1.sym} -300 200 0 0 {name=xsel0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 180 0 0 {name=l18 lab=D0}
C {lab_pin.sym} -340 220 0 0 {name=l19 lab=WB0}
C {lab_pin.sym} -340 260 0 0 {name=l20 lab=REF}
C {lab_pin.sym} -260 200 0 0 {name=l21 lab=B0}
T {bl gates} 0 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 0 0 0 0 {name=xdown_BL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -20 0 0 {name=l22 lab=WREN}
C {lab_pin.sym} -40 20 0 0 {name=l23 lab=SRCHEN}
C {lab_pin.sym} -40 60 0 0 {name=l24 lab=B1}
C {lab_pin.sym} 40 0 0 0 {name=l25 lab=DOWN_BL}
C {sky130_stdcells/mux2_1.sym} 0 160 0 0 {name=xhold_BL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 140 0 0 {name=l26 lab=SRCHEN}
C {lab_pin.sym} -40 180 0 0 {name=l27 lab=WREN}
C {lab_pin.sym} -40 220 0 0 {name=l28 lab=B1}
C {lab_pin.sym} 40 160 0 0 {name=l29 lab=HOLD_BL}
C {sky130_stdcells/or2_2.sym} 200 160 0 0 {name=xup_BL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 140 0 0 {name=l30 lab=BLPRE}
C {lab_pin.sym} 140 180 0 0 {name=l31 lab=HOLD_BL}
C {lab_pin.sym} 260 160 0 0 {name=l32 lab=UP_BL}
T {bl drive} 500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=mup_BL
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 0 0 0 {name=l33 lab=UP_BL}
C {lab_pin.sym} 520 0 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 520 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l36 lab=BL}
T {6 um lvt holds the line against 15 x cells and serves precharge, hold and write, so no level exceeds the precharge} 550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=mdown_BL
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 160 0 0 {name=l37 lab=DOWN_BL}
C {lab_pin.sym} 520 160 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 520 130 0 0 {name=l39 lab=BL}
C {lab_pin.sym} 520 190 0 0 {name=l40 lab=VSS}
T {sinks 15 x cells near 0 v} 550 150 0 0 0.2 0.2 {}
T {blb gates} 0 280 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 0 400 0 0 {name=xdown_BLB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 380 0 0 {name=l41 lab=WREN}
C {lab_pin.sym} -40 420 0 0 {name=l42 lab=SRCHEN}
C {lab_pin.sym} -40 460 0 0 {name=l43 lab=B0}
C {lab_pin.sym} 40 400 0 0 {name=l44 lab=DOWN_BLB}
C {sky130_stdcells/mux2_1.sym} 0 560 0 0 {name=xhold_BLB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 540 0 0 {name=l45 lab=SRCHEN}
C {lab_pin.sym} -40 580 0 0 {name=l46 lab=WREN}
C {lab_pin.sym} -40 620 0 0 {name=l47 lab=B0}
C {lab_pin.sym} 40 560 0 0 {name=l48 lab=HOLD_BLB}
C {sky130_stdcells/or2_2.sym} 200 560 0 0 {name=xup_BLB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 540 0 0 {name=l49 lab=BLPRE}
C {lab_pin.sym} 140 580 0 0 {name=l50 lab=HOLD_BLB}
C {lab_pin.sym} 260 560 0 0 {name=l51 lab=UP_BLB}
T {blb drive} 500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=mup_BLB
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 400 0 0 {name=l52 lab=UP_BLB}
C {lab_pin.sym} 520 400 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 520 370 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 520 430 0 0 {name=l55 lab=BLB}
T {6 um lvt holds the line against 15 x cells and serves precharge, hold and write, so no level exceeds the precharge} 550 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=mdown_BLB
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 560 0 0 {name=l56 lab=DOWN_BLB}
C {lab_pin.sym} 520 560 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 520 530 0 0 {name=l58 lab=BLB}
C {lab_pin.sym} 520 590 0 0 {name=l59 lab=VSS}
T {sinks 15 x cells near 0 v} 550 550 0 0 0.2 0.2 {}
T {read clamp} 1100 -120 0 0 0.2 0.2 {}
T {one precharge-type and one cell-type threshold below vdd, the clamp holds a falling line just above the level at which x cells in other words start to conduct} 1100 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=mclamp
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1080 0 0 0 {name=l60 lab=RDLAT}
C {lab_pin.sym} 1120 0 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1120 -30 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1120 30 0 0 {name=l63 lab=CLAMP}
T {switch and first drop, 8 um lvt for a drop near the precharge level at the read current} 1150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=mclamp_BL
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 160 0 0 {name=l64 lab=CLAMP}
C {lab_pin.sym} 1120 160 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1120 130 0 0 {name=l66 lab=CLAMP}
C {lab_pin.sym} 1120 190 0 0 {name=l67 lab=BL}
T {second drop, cell-type to track the tc threshold of x cells} 1150 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=mclamp_BLB
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 320 0 0 {name=l68 lab=CLAMP}
C {lab_pin.sym} 1120 320 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1120 290 0 0 {name=l70 lab=CLAMP}
C {lab_pin.sym} 1120 350 0 0 {name=l71 lab=BLB}
T {second drop, cell-type to track the tc threshold of x cells} 1150 310 0 0 0.2 0.2 {}
