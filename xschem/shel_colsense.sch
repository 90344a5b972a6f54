v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 80 0 0 {name=p3 lab=RDLAT}
C {opin.sym} -600 120 0 0 {name=p4 lab=Q1}
C {opin.sym} -600 160 0 0 {name=p5 lab=Q0}
C {opin.sym} -600 200 0 0 {name=p6 lab=WB1}
C {opin.sym} -600 240 0 0 {name=p7 lab=WB0}
C {iopin.sym} -600 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 320 0 0 {name=p9 lab=VSS}
T {sense enable} -300 -120 0 0 0.2 0.2 {}
T {the sense gates stay enabled for one delay cell after rdlat falls, so the latch input holds past its capture} -300 -90 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} -300 0 0 0 {name=xenable VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 0 0 0 {name=l10 lab=RDLAT}
C {lab_pin.sym} -260 0 0 0 {name=l11 lab=SENSE}
T {bl sense gate} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=mpsense_BL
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
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=BL}
C {lab_pin.sym} 20 300 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 270 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VDD}
T {2 um against the 0.5 um nmos stack sets the trip between the read clamp and the precharge level} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=mpenable_BL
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
C {lab_pin.sym} 180 300 0 0 {name=l16 lab=SENSE}
C {lab_pin.sym} 220 300 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 220 270 0 0 {name=l18 lab=S1}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=VDD}
T {holds the output high between reads} 250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=mnsense_BL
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
C {lab_pin.sym} -20 460 0 0 {name=l20 lab=BL}
C {lab_pin.sym} 20 460 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l22 lab=S1}
C {lab_pin.sym} 20 490 0 0 {name=l23 lab=N1}
T {0.5 um, weak for a trip near the precharge level} 50 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=mnenable_BL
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
C {lab_pin.sym} -20 620 0 0 {name=l24 lab=SENSE}
C {lab_pin.sym} 20 620 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 590 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 20 650 0 0 {name=l27 lab=VSS}
T {no path to ground between reads, when the line rests at the precharge level} 50 610 0 0 0.2 0.2 {}
T {bit 1 latch and outputs} 0 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 100 860 0 0 {name=xlatch1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 850 0 0 {name=l28 lab=S1}
C {lab_pin.sym} 10 870 0 0 {name=l29 lab=RDLAT}
C {lab_pin.sym} 190 850 0 0 {name=l30 lab=L1}
C {sky130_stdcells/buf_2.sym} 100 1000 0 0 {name=xq1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 1000 0 0 {name=l31 lab=L1}
C {lab_pin.sym} 140 1000 0 0 {name=l32 lab=Q1}
C {sky130_stdcells/buf_1.sym} 100 1100 0 0 {name=xwb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 1100 0 0 {name=l33 lab=L1}
C {lab_pin.sym} 140 1100 0 0 {name=l34 lab=WB1}
T {blb sense gate} 700 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=mpsense_BLB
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
C {lab_pin.sym} 680 300 0 0 {name=l35 lab=BLB}
C {lab_pin.sym} 720 300 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 720 270 0 0 {name=l37 lab=S0}
C {lab_pin.sym} 720 330 0 0 {name=l38 lab=VDD}
T {2 um against the 0.5 um nmos stack sets the trip between the read clamp and the precharge level} 750 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=mpenable_BLB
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
C {lab_pin.sym} 880 300 0 0 {name=l39 lab=SENSE}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=S0}
C {lab_pin.sym} 920 330 0 0 {name=l42 lab=VDD}
T {holds the output high between reads} 950 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=mnsense_BLB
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
C {lab_pin.sym} 680 460 0 0 {name=l43 lab=BLB}
C {lab_pin.sym} 720 460 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 720 430 0 0 {name=l45 lab=S0}
C {lab_pin.sym} 720 490 0 0 {name=l46 lab=N0}
T {0.5 um, weak for a trip near the precharge level} 750 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=mnenable_BLB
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
C {lab_pin.sym} 680 620 0 0 {name=l47 lab=SENSE}
C {lab_pin.sym} 720 620 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 720 590 0 0 {name=l49 lab=N0}
C {lab_pin.sym} 720 650 0 0 {name=l50 lab=VSS}
T {no path to ground between reads, when the line rests at the precharge level} 750 610 0 0 0.2 0.2 {}
T {bit 0 latch and outputs} 700 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 800 860 0 0 {name=xlatch0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 850 0 0 {name=l51 lab=S0}
C {lab_pin.sym} 710 870 0 0 {name=l52 lab=RDLAT}
C {lab_pin.sym} 890 850 0 0 {name=l53 lab=L0}
C {sky130_stdcells/buf_2.sym} 800 1000 0 0 {name=xq0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1000 0 0 {name=l54 lab=L0}
C {lab_pin.sym} 840 1000 0 0 {name=l55 lab=Q0}
C {sky130_stdcells/buf_1.sym} 800 1100 0 0 {name=xwb0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1100 0 0 {name=l56 lab=L0}
C {lab_pin.sym} 840 1100 0 0 {name=l57 lab=WB0}
