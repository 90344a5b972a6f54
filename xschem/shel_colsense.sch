v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 80 0 0 {name=p3 lab=BLPRE}
C {ipin.sym} -600 120 0 0 {name=p4 lab=DIS}
C {ipin.sym} -600 160 0 0 {name=p5 lab=RDLAT}
C {opin.sym} -600 200 0 0 {name=p6 lab=Q1}
C {opin.sym} -600 240 0 0 {name=p7 lab=Q0}
C {opin.sym} -600 280 0 0 {name=p8 lab=WB1N}
C {opin.sym} -600 320 0 0 {name=p9 lab=WB0N}
C {iopin.sym} -600 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 400 0 0 {name=p11 lab=VSS}
T {bl latch} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Msl_BL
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=RDLAT}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=bl_out}
T {reset both outputs high, so q1 and wb1n rest low} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Msr_BL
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
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=RDLAT}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=bl_outr}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Mpl_BL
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
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=bl_outr}
C {lab_pin.sym} 20 150 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 120 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 180 0 0 {name=l12 lab=bl_out}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=Mpr_BL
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
C {lab_pin.sym} 280 150 0 0 {name=l13 lab=bl_out}
C {lab_pin.sym} 320 150 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 320 120 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 180 0 0 {name=l16 lab=bl_outr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mnl_BL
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=bl_outr}
C {lab_pin.sym} 20 300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=bl_out}
C {lab_pin.sym} 20 330 0 0 {name=l20 lab=bl_d}
T {lvt, so the outputs start to fall early at ss} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=Mnr_BL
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 300 0 0 {name=l21 lab=bl_out}
C {lab_pin.sym} 320 300 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 320 270 0 0 {name=l23 lab=bl_outr}
C {lab_pin.sym} 320 330 0 0 {name=l24 lab=bl_dr}
C {sky130_fd_pr/pfet_01v8.sym} 150 450 0 0 {name=Meq_BL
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
C {lab_pin.sym} 130 450 0 0 {name=l25 lab=RDLAT}
C {lab_pin.sym} 170 450 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 170 420 0 0 {name=l27 lab=bl_dr}
C {lab_pin.sym} 170 480 0 0 {name=l28 lab=bl_d}
T {equalises the internal nodes, so no decision carries into the next} 210 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Min_BL
W=6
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
C {lab_pin.sym} -20 600 0 0 {name=l29 lab=BL}
C {lab_pin.sym} 20 600 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l31 lab=bl_d}
C {lab_pin.sym} 20 630 0 0 {name=l32 lab=bl_tail}
T {lvt pair, offset sigma about 6 mv for 5 ff on the line} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=Mref_BL
W=6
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
C {lab_pin.sym} 280 600 0 0 {name=l33 lab=ref}
C {lab_pin.sym} 320 600 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 320 570 0 0 {name=l35 lab=bl_dr}
C {lab_pin.sym} 320 630 0 0 {name=l36 lab=bl_tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 750 0 0 {name=Mtail_BL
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 130 750 0 0 {name=l37 lab=RDLAT}
C {lab_pin.sym} 170 750 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 170 720 0 0 {name=l39 lab=bl_tail}
C {lab_pin.sym} 170 780 0 0 {name=l40 lab=VSS}
T {lvt, on early in the rdlat edge at ss} 210 740 0 0 0.2 0.2 {}
T {bl outputs} 0 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=Mqp_BL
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
C {lab_pin.sym} -20 1050 0 0 {name=l41 lab=bl_outr}
C {lab_pin.sym} 20 1050 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 20 1020 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 1080 0 0 {name=l44 lab=Q1}
T {equal inverters, so both latch outputs carry the same load} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mqn_BL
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
C {lab_pin.sym} -20 1200 0 0 {name=l45 lab=bl_outr}
C {lab_pin.sym} 20 1200 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 20 1170 0 0 {name=l47 lab=Q1}
C {lab_pin.sym} 20 1230 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=Mwp_BL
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
C {lab_pin.sym} 280 1050 0 0 {name=l49 lab=bl_out}
C {lab_pin.sym} 320 1050 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 320 1020 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 320 1080 0 0 {name=l52 lab=WB1N}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mwn_BL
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
C {lab_pin.sym} 280 1200 0 0 {name=l53 lab=bl_out}
C {lab_pin.sym} 320 1200 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 320 1170 0 0 {name=l55 lab=WB1N}
C {lab_pin.sym} 320 1230 0 0 {name=l56 lab=VSS}
T {blb latch} 1800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Msl_BLB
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
C {lab_pin.sym} 1780 0 0 0 {name=l57 lab=RDLAT}
C {lab_pin.sym} 1820 0 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l60 lab=blb_out}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Msr_BLB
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
C {lab_pin.sym} 2080 0 0 0 {name=l61 lab=RDLAT}
C {lab_pin.sym} 2120 0 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2120 -30 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l64 lab=blb_outr}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=Mpl_BLB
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
C {lab_pin.sym} 1780 150 0 0 {name=l65 lab=blb_outr}
C {lab_pin.sym} 1820 150 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1820 120 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1820 180 0 0 {name=l68 lab=blb_out}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=Mpr_BLB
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
C {lab_pin.sym} 2080 150 0 0 {name=l69 lab=blb_out}
C {lab_pin.sym} 2120 150 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 2120 120 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2120 180 0 0 {name=l72 lab=blb_outr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=Mnl_BLB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 300 0 0 {name=l73 lab=blb_outr}
C {lab_pin.sym} 1820 300 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1820 270 0 0 {name=l75 lab=blb_out}
C {lab_pin.sym} 1820 330 0 0 {name=l76 lab=blb_d}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 0 {name=Mnr_BLB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2080 300 0 0 {name=l77 lab=blb_out}
C {lab_pin.sym} 2120 300 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2120 270 0 0 {name=l79 lab=blb_outr}
C {lab_pin.sym} 2120 330 0 0 {name=l80 lab=blb_dr}
C {sky130_fd_pr/pfet_01v8.sym} 1950 450 0 0 {name=Meq_BLB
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
C {lab_pin.sym} 1930 450 0 0 {name=l81 lab=RDLAT}
C {lab_pin.sym} 1970 450 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1970 420 0 0 {name=l83 lab=blb_dr}
C {lab_pin.sym} 1970 480 0 0 {name=l84 lab=blb_d}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=Min_BLB
W=6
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
C {lab_pin.sym} 1780 600 0 0 {name=l85 lab=BLB}
C {lab_pin.sym} 1820 600 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1820 570 0 0 {name=l87 lab=blb_d}
C {lab_pin.sym} 1820 630 0 0 {name=l88 lab=blb_tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=Mref_BLB
W=6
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
C {lab_pin.sym} 2080 600 0 0 {name=l89 lab=ref}
C {lab_pin.sym} 2120 600 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2120 570 0 0 {name=l91 lab=blb_dr}
C {lab_pin.sym} 2120 630 0 0 {name=l92 lab=blb_tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 750 0 0 {name=Mtail_BLB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1930 750 0 0 {name=l93 lab=RDLAT}
C {lab_pin.sym} 1970 750 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1970 720 0 0 {name=l95 lab=blb_tail}
C {lab_pin.sym} 1970 780 0 0 {name=l96 lab=VSS}
T {blb outputs} 1800 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1050 0 0 {name=Mqp_BLB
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
C {lab_pin.sym} 1780 1050 0 0 {name=l97 lab=blb_outr}
C {lab_pin.sym} 1820 1050 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1820 1020 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1820 1080 0 0 {name=l100 lab=Q0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=Mqn_BLB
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
C {lab_pin.sym} 1780 1200 0 0 {name=l101 lab=blb_outr}
C {lab_pin.sym} 1820 1200 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1820 1170 0 0 {name=l103 lab=Q0}
C {lab_pin.sym} 1820 1230 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1050 0 0 {name=Mwp_BLB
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
C {lab_pin.sym} 2080 1050 0 0 {name=l105 lab=blb_out}
C {lab_pin.sym} 2120 1050 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2120 1020 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2120 1080 0 0 {name=l108 lab=WB0N}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=Mwn_BLB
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
C {lab_pin.sym} 2080 1200 0 0 {name=l109 lab=blb_out}
C {lab_pin.sym} 2120 1200 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2120 1170 0 0 {name=l111 lab=WB0N}
C {lab_pin.sym} 2120 1230 0 0 {name=l112 lab=VSS}
T {column reference} 3600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=Mrpu
W=12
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
C {lab_pin.sym} 3580 0 0 0 {name=l113 lab=BLPRE}
C {lab_pin.sym} 3620 0 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 3620 -30 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 3620 30 0 0 {name=l116 lab=ref}
T {twice the line pull-up, for the two latch inputs} 3660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=Mrdis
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3580 150 0 0 {name=l117 lab=DIS}
C {lab_pin.sym} 3620 150 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 3620 120 0 0 {name=l119 lab=ref}
C {lab_pin.sym} 3620 180 0 0 {name=l120 lab=VSS}
T {twice the line discharge} 3660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 300 0 0 {name=Cref model=cap_mim_m3_1 W=8.91 L=8.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=l121 lab=ref}
C {lab_pin.sym} 3600 330 0 0 {name=l122 lab=VSS}
T {twice the line capacitance less its own devices, 10 % heavy so it does not lead a cut-short precharge at ff} 3660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 450 0 0 {name=Cstep model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 420 0 0 {name=l123 lab=ref}
C {lab_pin.sym} 3600 480 0 0 {name=l124 lab=BLPRE}
T {couples the reference below a floating line as blpre falls} 3660 440 0 0 0.2 0.2 {}
