v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CK}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=D}
C {opin.sym} -600 -320 0 0 {name=p3 lab=Q}
C {opin.sym} -600 -280 0 0 {name=p4 lab=QN}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
T {master, transparent while ck is low} 0 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=Mm1
W=0.84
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
C {lab_pin.sym} -20 40 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 40 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 10 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 70 0 0 {name=l4 lab=master_p}
C {sky130_fd_pr/pfet_01v8.sym} 340 40 0 0 {name=Mm2
W=0.84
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
C {lab_pin.sym} 320 40 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 360 40 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 360 10 0 0 {name=l7 lab=master_p}
C {lab_pin.sym} 360 70 0 0 {name=l8 lab=master}
T {ck high blocks the pull-up, so the master can only fall after the edge} 380 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 40 0 0 {name=Mm3
W=0.42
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
C {lab_pin.sym} 660 40 0 0 {name=l9 lab=D}
C {lab_pin.sym} 700 40 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 700 10 0 0 {name=l11 lab=master}
C {lab_pin.sym} 700 70 0 0 {name=l12 lab=VSS}
T {smallest d load} 720 80 0 0 0.2 0.2 {}
T {slave, precharged while ck is low} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 270 0 0 {name=Ms1
W=0.42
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
C {lab_pin.sym} -20 270 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 20 270 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=slave}
C {sky130_fd_pr/nfet_01v8.sym} 340 270 0 0 {name=Ms2
W=0.84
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
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=master}
C {lab_pin.sym} 360 270 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 360 240 0 0 {name=l19 lab=slave}
C {lab_pin.sym} 360 300 0 0 {name=l20 lab=slave_n}
T {fast discharge sets the hold time} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 270 0 0 {name=Ms3
W=0.84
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
C {lab_pin.sym} 660 270 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 700 270 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 700 240 0 0 {name=l23 lab=slave_n}
C {lab_pin.sym} 700 300 0 0 {name=l24 lab=VSS}
T {output stage} 0 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mo1
W=1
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
C {lab_pin.sym} -20 500 0 0 {name=l25 lab=slave}
C {lab_pin.sym} 20 500 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 470 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l28 lab=QN}
C {sky130_fd_pr/nfet_01v8.sym} 340 500 0 0 {name=Mo2
W=0.84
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
C {lab_pin.sym} 320 500 0 0 {name=l29 lab=slave}
C {lab_pin.sym} 360 500 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 360 470 0 0 {name=l31 lab=QN}
C {lab_pin.sym} 360 530 0 0 {name=l32 lab=out_n}
T {slave on top, so the dip while the slave settles stays small} 380 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=Mo3
W=0.84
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
C {lab_pin.sym} 660 500 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 700 500 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 700 470 0 0 {name=l35 lab=out_n}
C {lab_pin.sym} 700 530 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 500 0 0 {name=Cc1 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l37 lab=QN}
C {lab_pin.sym} 1020 530 0 0 {name=l38 lab=VSS}
T {fixed load delays both outputs past the fall of wlen and wben, whatever the load} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 500 0 0 {name=Mq1
W=1.5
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
C {lab_pin.sym} 1340 500 0 0 {name=l39 lab=QN}
C {lab_pin.sym} 1380 500 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1380 470 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 530 0 0 {name=l42 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=Mq2
W=0.75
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
C {lab_pin.sym} 1680 500 0 0 {name=l43 lab=QN}
C {lab_pin.sym} 1720 500 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1720 470 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1720 530 0 0 {name=l46 lab=VSS}
