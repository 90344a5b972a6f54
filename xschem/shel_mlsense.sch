v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=ML}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=PRECHN}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=SAE}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=VREF}
C {opin.sym} -500 -440 0 0 {name=p5 lab=MATCH}
C {iopin.sym} -500 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -360 0 0 {name=p7 lab=VSS}
T {match-line precharge} -100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -600 0 0 {name=Mpch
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
C {lab_pin.sym} -120 -600 0 0 {name=l1 lab=PRECHN}
C {lab_pin.sym} -80 -600 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -630 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -570 0 0 {name=l4 lab=ML}
T {16 tm drains and 16 ff of wire} -40 -610 0 0 0.2 0.2 {}
T {clocked latch} 300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=Mrs1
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
C {lab_pin.sym} 280 -600 0 0 {name=l5 lab=SAE}
C {lab_pin.sym} 320 -600 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -570 0 0 {name=l8 lab=outm}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Mrs2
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
C {lab_pin.sym} 580 -600 0 0 {name=l9 lab=SAE}
C {lab_pin.sym} 620 -600 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -570 0 0 {name=l12 lab=outr}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Mrs3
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
C {lab_pin.sym} 880 -600 0 0 {name=l13 lab=SAE}
C {lab_pin.sym} 920 -600 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 920 -630 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 -570 0 0 {name=l16 lab=dm}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=Mrs4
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
C {lab_pin.sym} 1180 -600 0 0 {name=l17 lab=SAE}
C {lab_pin.sym} 1220 -600 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 -630 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 -570 0 0 {name=l20 lab=dr}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=Mpm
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
C {lab_pin.sym} 280 -450 0 0 {name=l21 lab=outr}
C {lab_pin.sym} 320 -450 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 320 -480 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -420 0 0 {name=l24 lab=outm}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=Mpr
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
C {lab_pin.sym} 580 -450 0 0 {name=l25 lab=outm}
C {lab_pin.sym} 620 -450 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -480 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -420 0 0 {name=l28 lab=outr}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mnm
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
C {lab_pin.sym} 280 -300 0 0 {name=l29 lab=outr}
C {lab_pin.sym} 320 -300 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 320 -330 0 0 {name=l31 lab=outm}
C {lab_pin.sym} 320 -270 0 0 {name=l32 lab=dm}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=Mnr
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
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=outm}
C {lab_pin.sym} 620 -300 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 620 -330 0 0 {name=l35 lab=outr}
C {lab_pin.sym} 620 -270 0 0 {name=l36 lab=dr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=Mim
W=2
L=0.3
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
C {lab_pin.sym} 280 -150 0 0 {name=l37 lab=ML}
C {lab_pin.sym} 320 -150 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l39 lab=dm}
C {lab_pin.sym} 320 -120 0 0 {name=l40 lab=tail}
T {lvt input pair, well above threshold at vref at ss} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -150 0 0 {name=Mir
W=2
L=0.3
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
C {lab_pin.sym} 580 -150 0 0 {name=l41 lab=VREF}
C {lab_pin.sym} 620 -150 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 620 -180 0 0 {name=l43 lab=dr}
C {lab_pin.sym} 620 -120 0 0 {name=l44 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=Mtail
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
C {lab_pin.sym} 430 0 0 0 {name=l45 lab=SAE}
C {lab_pin.sym} 470 0 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 470 -30 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 470 30 0 0 {name=l48 lab=VSS}
T {match output} 1000 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=Mpo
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
C {lab_pin.sym} 1080 -150 0 0 {name=l1001 lab=outm}
C {lab_pin.sym} 1120 -150 0 0 {name=l1002 lab=VDD}
C {lab_pin.sym} 1120 -180 0 0 {name=l1003 lab=VDD}
C {lab_pin.sym} 1120 -120 0 0 {name=l1004 lab=MATCH}
T {drives the match pin and the logic that captures it} 1160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Mno
W=0.5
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
C {lab_pin.sym} 1080 0 0 0 {name=l1005 lab=outm}
C {lab_pin.sym} 1120 0 0 0 {name=l1006 lab=VSS}
C {lab_pin.sym} 1120 -30 0 0 {name=l1007 lab=MATCH}
C {lab_pin.sym} 1120 30 0 0 {name=l1008 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=Mpd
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
C {lab_pin.sym} 1380 -150 0 0 {name=l1009 lab=outr}
C {lab_pin.sym} 1420 -150 0 0 {name=l1010 lab=VDD}
C {lab_pin.sym} 1420 -180 0 0 {name=l1011 lab=VDD}
C {lab_pin.sym} 1420 -120 0 0 {name=l1012 lab=outr_b}
T {same gate load on both latch outputs} 1460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mnd
W=0.5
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
C {lab_pin.sym} 1380 0 0 0 {name=l1013 lab=outr}
C {lab_pin.sym} 1420 0 0 0 {name=l1014 lab=VSS}
C {lab_pin.sym} 1420 -30 0 0 {name=l1015 lab=outr_b}
C {lab_pin.sym} 1420 30 0 0 {name=l1016 lab=VSS}
