v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=BL0}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=BL1}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=BLB1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=WL}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=RL}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=PREN}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=EVAL}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=ML}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
T {cell 0} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mw1_0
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
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=WL}
C {lab_pin.sym} 20 -600 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=BL0}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=sb1_0}
T {wide and short, the written high gains about 40 mv in the write-back pulse} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=Mw0_0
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
C {lab_pin.sym} 280 -600 0 0 {name=l5 lab=WL}
C {lab_pin.sym} 320 -600 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=BLB0}
C {lab_pin.sym} 320 -570 0 0 {name=l8 lab=sb0_0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -450 0 0 {name=Cs1_0 model=cap_mim_m3_1 W=1.9 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -480 0 0 {name=l9 lab=sb1_0}
C {lab_pin.sym} 0 -420 0 0 {name=l10 lab=VSS}
T {mim storage about twice the tc gate, so a falling line pulls a stored high down by about 80 mv} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -450 0 0 {name=Cs0_0 model=cap_mim_m3_1 W=1.9 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -480 0 0 {name=l11 lab=sb0_0}
C {lab_pin.sym} 300 -420 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mc1_0
W=1
L=0.5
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
C {lab_pin.sym} -20 -300 0 0 {name=l13 lab=sb1_0}
C {lab_pin.sym} 20 -300 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 -330 0 0 {name=l15 lab=BL0}
C {lab_pin.sym} 20 -270 0 0 {name=l16 lab=xor_0}
T {reads about 4.5 ua at ss -40 c, x-cell current about 20 ua at tt} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mc0_0
W=1
L=0.5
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
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=sb0_0}
C {lab_pin.sym} 320 -300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 320 -330 0 0 {name=l19 lab=BLB0}
C {lab_pin.sym} 320 -270 0 0 {name=l20 lab=xor_0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mpre_0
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
C {lab_pin.sym} -20 -150 0 0 {name=l21 lab=PREN}
C {lab_pin.sym} 20 -150 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l24 lab=xor_0}
T {minimum size, xor precharge well inside 0.4 ns} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=Mrx_0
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
C {lab_pin.sym} 280 -150 0 0 {name=l25 lab=RL}
C {lab_pin.sym} 320 -150 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l27 lab=xor_0}
C {lab_pin.sym} 320 -120 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mm_0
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
C {lab_pin.sym} -20 0 0 0 {name=l29 lab=xor_0}
C {lab_pin.sym} 20 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l31 lab=ML}
C {lab_pin.sym} 20 30 0 0 {name=l32 lab=ne}
T {minimum device, highest threshold for the matched xor} 60 -10 0 0 0.2 0.2 {}
T {cell 1} 900 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=Mw1_1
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
C {lab_pin.sym} 880 -600 0 0 {name=l33 lab=WL}
C {lab_pin.sym} 920 -600 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 920 -630 0 0 {name=l35 lab=BL1}
C {lab_pin.sym} 920 -570 0 0 {name=l36 lab=sb1_1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=Mw0_1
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
C {lab_pin.sym} 1180 -600 0 0 {name=l37 lab=WL}
C {lab_pin.sym} 1220 -600 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1220 -630 0 0 {name=l39 lab=BLB1}
C {lab_pin.sym} 1220 -570 0 0 {name=l40 lab=sb0_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -450 0 0 {name=Cs1_1 model=cap_mim_m3_1 W=1.9 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -480 0 0 {name=l41 lab=sb1_1}
C {lab_pin.sym} 900 -420 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -450 0 0 {name=Cs0_1 model=cap_mim_m3_1 W=1.9 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -480 0 0 {name=l43 lab=sb0_1}
C {lab_pin.sym} 1200 -420 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=Mc1_1
W=1
L=0.5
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
C {lab_pin.sym} 880 -300 0 0 {name=l45 lab=sb1_1}
C {lab_pin.sym} 920 -300 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 920 -330 0 0 {name=l47 lab=BL1}
C {lab_pin.sym} 920 -270 0 0 {name=l48 lab=xor_1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Mc0_1
W=1
L=0.5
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
C {lab_pin.sym} 1180 -300 0 0 {name=l49 lab=sb0_1}
C {lab_pin.sym} 1220 -300 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 -330 0 0 {name=l51 lab=BLB1}
C {lab_pin.sym} 1220 -270 0 0 {name=l52 lab=xor_1}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=Mpre_1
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
C {lab_pin.sym} 880 -150 0 0 {name=l53 lab=PREN}
C {lab_pin.sym} 920 -150 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 920 -180 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 920 -120 0 0 {name=l56 lab=xor_1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=Mrx_1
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
C {lab_pin.sym} 1180 -150 0 0 {name=l57 lab=RL}
C {lab_pin.sym} 1220 -150 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1220 -180 0 0 {name=l59 lab=xor_1}
C {lab_pin.sym} 1220 -120 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mm_1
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
C {lab_pin.sym} 880 0 0 0 {name=l61 lab=xor_1}
C {lab_pin.sym} 920 0 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 920 -30 0 0 {name=l63 lab=ML}
C {lab_pin.sym} 920 30 0 0 {name=l64 lab=ne}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 0 {name=Me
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
C {lab_pin.sym} 430 150 0 0 {name=l65 lab=EVAL}
C {lab_pin.sym} 470 150 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 470 120 0 0 {name=l67 lab=ne}
C {lab_pin.sym} 470 180 0 0 {name=l68 lab=VSS}
T {shared by both cells} 510 140 0 0 0.2 0.2 {}
