v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=SEL}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=WLEN}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=RLEN}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=PRE}
C {opin.sym} -600 -240 0 0 {name=p5 lab=WL}
C {opin.sym} -600 -200 0 0 {name=p6 lab=RL}
C {opin.sym} -600 -160 0 0 {name=p7 lab=PREN}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
T {read select} 0 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=Mselp0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 40 0 0 {name=l1 lab=RLEN}
C {lab_pin.sym} 20 40 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 10 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 70 0 0 {name=l4 lab=read_n}
T {drives the rl inverter, the pren gate and the wl pass gate} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 40 0 0 {name=Mselp1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 40 0 0 {name=l5 lab=SEL}
C {lab_pin.sym} 360 40 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 360 10 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 360 70 0 0 {name=l8 lab=read_n}
C {sky130_fd_pr/nfet_01v8.sym} 680 40 0 0 {name=Mseln0
W=3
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
C {lab_pin.sym} 660 40 0 0 {name=l9 lab=RLEN}
C {lab_pin.sym} 700 40 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 700 10 0 0 {name=l11 lab=read_n}
C {lab_pin.sym} 700 70 0 0 {name=l12 lab=sel_0}
C {sky130_fd_pr/nfet_01v8.sym} 1020 40 0 0 {name=Mseln1
W=3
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
C {lab_pin.sym} 1000 40 0 0 {name=l13 lab=SEL}
C {lab_pin.sym} 1040 40 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1040 10 0 0 {name=l15 lab=sel_0}
C {lab_pin.sym} 1040 70 0 0 {name=l16 lab=VSS}
T {read line} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 270 0 0 {name=Mrlp
W=2.5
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
C {lab_pin.sym} -20 270 0 0 {name=l17 lab=read_n}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=RL}
T {weaker than the pren pull-up, so pren is off before rl rises} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 270 0 0 {name=Mrln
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=read_n}
C {lab_pin.sym} 360 270 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 360 240 0 0 {name=l23 lab=RL}
C {lab_pin.sym} 360 300 0 0 {name=l24 lab=VSS}
T {16 trx gates and 16 ff of wire} 380 310 0 0 0.2 0.2 {}
T {xor precharge} 0 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mprp0
W=3.5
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
C {lab_pin.sym} -20 500 0 0 {name=l25 lab=read_n}
C {lab_pin.sym} 20 500 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 470 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l28 lab=PREN}
T {turns pren off as soon as the word is selected for a read} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 500 0 0 {name=Mprp1
W=5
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
C {lab_pin.sym} 320 500 0 0 {name=l29 lab=PRE}
C {lab_pin.sym} 360 500 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 360 470 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 360 530 0 0 {name=l32 lab=PREN}
T {turns every pren off at compare start} 380 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=Mprn0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 500 0 0 {name=l33 lab=PRE}
C {lab_pin.sym} 700 500 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 700 470 0 0 {name=l35 lab=PREN}
C {lab_pin.sym} 700 530 0 0 {name=l36 lab=prn}
T {16 tpre gates and 16 ff of wire, small load on pre} 720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 500 0 0 {name=Mprn1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 500 0 0 {name=l37 lab=read_n}
C {lab_pin.sym} 1040 500 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1040 470 0 0 {name=l39 lab=prn}
C {lab_pin.sym} 1040 530 0 0 {name=l40 lab=VSS}
T {word line} 0 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 730 0 0 {name=Mwln
W=3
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
C {lab_pin.sym} -20 730 0 0 {name=l41 lab=SEL}
C {lab_pin.sym} 20 730 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l43 lab=WLEN}
C {lab_pin.sym} 20 760 0 0 {name=l44 lab=WL}
T {pass gate from wlen, which drives the selected word line itself} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 730 0 0 {name=Mwlp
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 730 0 0 {name=l45 lab=read_n}
C {lab_pin.sym} 360 730 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 360 700 0 0 {name=l47 lab=WL}
C {lab_pin.sym} 360 760 0 0 {name=l48 lab=WLEN}
T {rl is high through every write-back, so read_n is the select complement there} 380 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 730 0 0 {name=Mwlo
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
C {lab_pin.sym} 660 730 0 0 {name=l49 lab=read_n}
C {lab_pin.sym} 700 730 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 700 700 0 0 {name=l51 lab=WL}
C {lab_pin.sym} 700 760 0 0 {name=l52 lab=VSS}
T {holds an unselected word line low} 720 770 0 0 0.2 0.2 {}
