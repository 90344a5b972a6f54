v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=D1}
C {ipin.sym} -600 40 0 0 {name=p2 lab=D1N}
C {ipin.sym} -600 80 0 0 {name=p3 lab=D0}
C {ipin.sym} -600 120 0 0 {name=p4 lab=D0N}
C {ipin.sym} -600 160 0 0 {name=p5 lab=WB1N}
C {ipin.sym} -600 200 0 0 {name=p6 lab=WB0N}
C {ipin.sym} -600 240 0 0 {name=p7 lab=BLPRE}
C {ipin.sym} -600 280 0 0 {name=p8 lab=DIS}
C {ipin.sym} -600 320 0 0 {name=p9 lab=DRV}
C {ipin.sym} -600 360 0 0 {name=p10 lab=HOLD}
C {ipin.sym} -600 400 0 0 {name=p11 lab=WBEN}
C {ipin.sym} -600 440 0 0 {name=p12 lab=WBENN}
C {iopin.sym} -600 480 0 0 {name=p13 lab=BL}
C {iopin.sym} -600 520 0 0 {name=p14 lab=BLB}
C {iopin.sym} -600 560 0 0 {name=p15 lab=VDD}
C {iopin.sym} -600 600 0 0 {name=p16 lab=VSS}
T {bl precharge and discharge} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mpu_BL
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=BLPRE}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=BL}
T {lvt and wide, so the line reaches its slow tail before blpre falls at ff and the reference tracks it} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mdis_BL
W=4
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
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=DIS}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l7 lab=BL}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=VSS}
T {discharges the line to under 0.1 v in the 0.2 ns discharge at tt and ff} 60 140 0 0 0.2 0.2 {}
T {bl compare hold} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=Mhd_BL
W=4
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
C {lab_pin.sym} 680 0 0 0 {name=l9 lab=D1N}
C {lab_pin.sym} 720 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 720 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l12 lab=hold_bl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=Mhe_BL
W=4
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
C {lab_pin.sym} 680 150 0 0 {name=l13 lab=HOLD}
C {lab_pin.sym} 720 150 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 720 120 0 0 {name=l15 lab=hold_bl}
C {lab_pin.sym} 720 180 0 0 {name=l16 lab=BL}
T {lvt pair keeps the held line above 0.7 v against 15 x cells} 760 140 0 0 0.2 0.2 {}
T {bl drive low} 700 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=Mde_BL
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 400 0 0 {name=l17 lab=DRV}
C {lab_pin.sym} 720 400 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 720 370 0 0 {name=l19 lab=BL}
C {lab_pin.sym} 720 430 0 0 {name=l20 lab=drive_bl}
T {holds the low line near 0.13 v against 15 x cells at ff} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=Mdd_BL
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 550 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 720 550 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 720 520 0 0 {name=l23 lab=drive_bl}
C {lab_pin.sym} 720 580 0 0 {name=l24 lab=VSS}
T {bl write-back low} 1500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mle_BL
W=7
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
C {lab_pin.sym} 1480 0 0 0 {name=l25 lab=WBEN}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 lab=BL}
C {lab_pin.sym} 1520 30 0 0 {name=l28 lab=low_bl}
T {stores a low under 0.1 v beside 15 x cells at ff} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=Mld_BL
W=7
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
C {lab_pin.sym} 1480 150 0 0 {name=l29 lab=WB1N}
C {lab_pin.sym} 1520 150 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1520 120 0 0 {name=l31 lab=low_bl}
C {lab_pin.sym} 1520 180 0 0 {name=l32 lab=VSS}
T {bl write-back high} 1500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=Mpd_BL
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 400 0 0 {name=l33 lab=WB1N}
C {lab_pin.sym} 1520 400 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1520 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1520 430 0 0 {name=l36 lab=high_bl}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=Mpe_BL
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 550 0 0 {name=l37 lab=WBENN}
C {lab_pin.sym} 1520 550 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1520 520 0 0 {name=l39 lab=high_bl}
C {lab_pin.sym} 1520 580 0 0 {name=l40 lab=BL}
T {the high line sags about 90 mv at ss beside 15 x cells, and halving the sag adds only 1 mv to the stored high} 1560 540 0 0 0.2 0.2 {}
T {blb precharge and discharge} 0 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Mpu_BLB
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
C {lab_pin.sym} -20 900 0 0 {name=l41 lab=BLPRE}
C {lab_pin.sym} 20 900 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 20 870 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 930 0 0 {name=l44 lab=BLB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=Mdis_BLB
W=4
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
C {lab_pin.sym} -20 1050 0 0 {name=l45 lab=DIS}
C {lab_pin.sym} 20 1050 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 20 1020 0 0 {name=l47 lab=BLB}
C {lab_pin.sym} 20 1080 0 0 {name=l48 lab=VSS}
T {blb compare hold} 700 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=Mhd_BLB
W=4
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
C {lab_pin.sym} 680 900 0 0 {name=l49 lab=D0N}
C {lab_pin.sym} 720 900 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 720 870 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 720 930 0 0 {name=l52 lab=hold_blb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1050 0 0 {name=Mhe_BLB
W=4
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
C {lab_pin.sym} 680 1050 0 0 {name=l53 lab=HOLD}
C {lab_pin.sym} 720 1050 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 720 1020 0 0 {name=l55 lab=hold_blb}
C {lab_pin.sym} 720 1080 0 0 {name=l56 lab=BLB}
T {blb drive low} 700 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=Mde_BLB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 1300 0 0 {name=l57 lab=DRV}
C {lab_pin.sym} 720 1300 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 720 1270 0 0 {name=l59 lab=BLB}
C {lab_pin.sym} 720 1330 0 0 {name=l60 lab=drive_blb}
C {sky130_fd_pr/nfet_01v8.sym} 700 1450 0 0 {name=Mdd_BLB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 1450 0 0 {name=l61 lab=D0}
C {lab_pin.sym} 720 1450 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 720 1420 0 0 {name=l63 lab=drive_blb}
C {lab_pin.sym} 720 1480 0 0 {name=l64 lab=VSS}
T {blb write-back low} 1500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=Mle_BLB
W=7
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
C {lab_pin.sym} 1480 900 0 0 {name=l65 lab=WBEN}
C {lab_pin.sym} 1520 900 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1520 870 0 0 {name=l67 lab=BLB}
C {lab_pin.sym} 1520 930 0 0 {name=l68 lab=low_blb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=Mld_BLB
W=7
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
C {lab_pin.sym} 1480 1050 0 0 {name=l69 lab=WB0N}
C {lab_pin.sym} 1520 1050 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1520 1020 0 0 {name=l71 lab=low_blb}
C {lab_pin.sym} 1520 1080 0 0 {name=l72 lab=VSS}
T {blb write-back high} 1500 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=Mpd_BLB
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1300 0 0 {name=l73 lab=WB0N}
C {lab_pin.sym} 1520 1300 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1520 1270 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1520 1330 0 0 {name=l76 lab=high_blb}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1450 0 0 {name=Mpe_BLB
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1450 0 0 {name=l77 lab=WBENN}
C {lab_pin.sym} 1520 1450 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1520 1420 0 0 {name=l79 lab=high_blb}
C {lab_pin.sym} 1520 1480 0 0 {name=l80 lab=BLB}
