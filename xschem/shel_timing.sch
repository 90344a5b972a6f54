v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=SRCH}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=WR}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=RD}
C {opin.sym} 2400 -240 0 0 {name=p5 lab=BLPRE}
C {opin.sym} 2400 -200 0 0 {name=p6 lab=SRCHEN}
C {opin.sym} 2400 -160 0 0 {name=p7 lab=WREN}
C {opin.sym} 2400 -120 0 0 {name=p8 lab=REF}
C {opin.sym} 2400 -80 0 0 {name=p9 lab=RDLAT}
C {opin.sym} 2400 -40 0 0 {name=p10 lab=PRENG}
C {opin.sym} 2400 0 0 0 {name=p11 lab=EVALG}
C {opin.sym} 2400 40 0 0 {name=p12 lab=PRECHN}
C {opin.sym} 2400 80 0 0 {name=p13 lab=SAE}
C {opin.sym} 2400 120 0 0 {name=p14 lab=WLEN}
C {opin.sym} 2400 160 0 0 {name=p15 lab=RLEN}
C {iopin.sym} 2400 200 0 0 {name=p16 lab=VDD}
C {iopin.sym} 2400 240 0 0 {name=p17 lab=VSS}
C {sky130_stdcells/dfxtp_1.sym} 0 -400 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -410 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -90 -390 0 0 {name=l2 lab=SRCH}
C {lab_pin.sym} 90 -410 0 0 {name=l3 lab=search_q}
T {request registers, same flip-flop as sel and d} -60 -330 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 -300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -310 0 0 {name=l4 lab=CLK}
C {lab_pin.sym} -90 -290 0 0 {name=l5 lab=WR}
C {lab_pin.sym} 90 -310 0 0 {name=l6 lab=write_q}
C {sky130_stdcells/dfxtp_1.sym} 0 -200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -210 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} -90 -190 0 0 {name=l8 lab=RD}
C {lab_pin.sym} 90 -210 0 0 {name=l9 lab=read_q}
C {sky130_stdcells/and2b_1.sym} 250 -300 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 190 -320 0 0 {name=l10 lab=read_q}
C {lab_pin.sym} 190 -280 0 0 {name=l11 lab=write_q}
C {lab_pin.sym} 310 -300 0 0 {name=l12 lab=write_op}
C {sky130_stdcells/and2_1.sym} 250 -200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 190 -220 0 0 {name=l13 lab=write_q}
C {lab_pin.sym} 190 -180 0 0 {name=l14 lab=read_q}
C {lab_pin.sym} 310 -200 0 0 {name=l15 lab=refresh_op}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 0 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l16 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l17 lab=clock_late}
T {clock pulse covers until the start latch is set} -60 70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 150 0 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 110 0 0 0 {name=l18 lab=clock_late}
C {lab_pin.sym} 190 0 0 0 {name=l19 lab=clock_late_n}
C {sky130_stdcells/a21oi_2.sym} 300 0 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 -40 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} 220 0 0 0 {name=l21 lab=clock_late_n}
C {lab_pin.sym} 220 40 0 0 {name=l22 lab=run}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=run_n}
C {sky130_stdcells/nor2_2.sym} 500 0 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 -20 0 0 {name=l24 lab=tap_stop}
C {lab_pin.sym} 440 20 0 0 {name=l25 lab=run_n}
C {lab_pin.sym} 560 0 0 0 {name=l26 lab=run}
T {x2: drives the chain and six gates} 440 70 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 2500 1800 0 0 {name=x100 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 1800 0 0 {name=l27 lab=run}
C {lab_pin.sym} 2540 1800 0 0 {name=l28 lab=tap_guard}
T {guard after the old word closes} 2440 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 2500 1950 0 0 {name=x101 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 1950 0 0 {name=l29 lab=tap_guard}
C {lab_pin.sym} 2540 1950 0 0 {name=l30 lab=tap_compare}
T {end of precharge, compare start} 2440 2020 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2500 2100 0 0 {name=x102 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 2100 0 0 {name=l31 lab=tap_compare}
C {lab_pin.sym} 2540 2100 0 0 {name=l32 lab=tap_line}
T {read line and write word line} 2440 2170 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2500 2250 0 0 {name=x103 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 2250 0 0 {name=l33 lab=tap_line}
C {lab_pin.sym} 2540 2250 0 0 {name=l34 lab=stop_1}
T {ends the start pulse} 2440 2320 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 2650 2250 0 0 {name=x104 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2610 2250 0 0 {name=l35 lab=stop_1}
C {lab_pin.sym} 2690 2250 0 0 {name=l36 lab=tap_stop}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2500 2400 0 0 {name=x105 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 2400 0 0 {name=l37 lab=tap_stop}
C {lab_pin.sym} 2540 2400 0 0 {name=l38 lab=evaluate_1}
T {compare length, inverters keep the pulse width} 2440 2470 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 2650 2400 0 0 {name=x106 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2610 2400 0 0 {name=l39 lab=evaluate_1}
C {lab_pin.sym} 2690 2400 0 0 {name=l40 lab=evaluate_2}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 2800 2400 0 0 {name=x107 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 2400 0 0 {name=l41 lab=evaluate_2}
C {lab_pin.sym} 2840 2400 0 0 {name=l42 lab=evaluate_3}
C {sky130_stdcells/clkinv_1.sym} 2950 2400 0 0 {name=x108 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2910 2400 0 0 {name=l43 lab=evaluate_3}
C {lab_pin.sym} 2990 2400 0 0 {name=l44 lab=evaluate_4}
C {sky130_stdcells/buf_1.sym} 3100 2400 0 0 {name=x109 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3060 2400 0 0 {name=l45 lab=evaluate_4}
C {lab_pin.sym} 3140 2400 0 0 {name=l46 lab=evaluate_5}
C {sky130_stdcells/buf_1.sym} 3250 2400 0 0 {name=x110 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3210 2400 0 0 {name=l47 lab=evaluate_5}
C {lab_pin.sym} 3290 2400 0 0 {name=l48 lab=tap_evaluate}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2500 2550 0 0 {name=x111 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 2550 0 0 {name=l49 lab=tap_evaluate}
C {lab_pin.sym} 2540 2550 0 0 {name=l50 lab=sense_1}
T {sense enable after evaluate} 2440 2620 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 2650 2550 0 0 {name=x112 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2610 2550 0 0 {name=l51 lab=sense_1}
C {lab_pin.sym} 2690 2550 0 0 {name=l52 lab=sense_2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2800 2550 0 0 {name=x113 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 2550 0 0 {name=l53 lab=sense_2}
C {lab_pin.sym} 2840 2550 0 0 {name=l54 lab=sense_3}
C {sky130_stdcells/clkinv_1.sym} 2950 2550 0 0 {name=x114 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2910 2550 0 0 {name=l55 lab=sense_3}
C {lab_pin.sym} 2990 2550 0 0 {name=l56 lab=sense_4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 3100 2550 0 0 {name=x115 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3060 2550 0 0 {name=l57 lab=sense_4}
C {lab_pin.sym} 3140 2550 0 0 {name=l58 lab=sense_5}
C {sky130_stdcells/clkinv_1.sym} 3250 2550 0 0 {name=x116 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3210 2550 0 0 {name=l59 lab=sense_5}
C {lab_pin.sym} 3290 2550 0 0 {name=l60 lab=sense_6}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 3400 2550 0 0 {name=x117 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3360 2550 0 0 {name=l61 lab=sense_6}
C {lab_pin.sym} 3440 2550 0 0 {name=l62 lab=sense_7}
C {sky130_stdcells/clkinv_1.sym} 3550 2550 0 0 {name=x118 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3510 2550 0 0 {name=l63 lab=sense_7}
C {lab_pin.sym} 3590 2550 0 0 {name=l64 lab=sense_8}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 3700 2550 0 0 {name=x119 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3660 2550 0 0 {name=l65 lab=sense_8}
C {lab_pin.sym} 3740 2550 0 0 {name=l66 lab=sense_9}
C {sky130_stdcells/buf_1.sym} 3850 2550 0 0 {name=x120 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3810 2550 0 0 {name=l67 lab=sense_9}
C {lab_pin.sym} 3890 2550 0 0 {name=l68 lab=tap_sense}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2500 2700 0 0 {name=x121 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 2700 0 0 {name=l69 lab=tap_sense}
C {lab_pin.sym} 2540 2700 0 0 {name=l70 lab=release_1}
T {sense pulse width and line release} 2440 2770 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2650 2700 0 0 {name=x122 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2610 2700 0 0 {name=l71 lab=release_1}
C {lab_pin.sym} 2690 2700 0 0 {name=l72 lab=tap_release}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2500 2850 0 0 {name=x123 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 2850 0 0 {name=l73 lab=tap_stop}
C {lab_pin.sym} 2540 2850 0 0 {name=l74 lab=capture_1}
T {read latch capture, retune here} 2440 2920 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 2650 2850 0 0 {name=x124 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2610 2850 0 0 {name=l75 lab=capture_1}
C {lab_pin.sym} 2690 2850 0 0 {name=l76 lab=capture_2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2800 2850 0 0 {name=x125 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 2850 0 0 {name=l77 lab=capture_2}
C {lab_pin.sym} 2840 2850 0 0 {name=l78 lab=capture_3}
C {sky130_stdcells/clkinv_1.sym} 2950 2850 0 0 {name=x126 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2910 2850 0 0 {name=l79 lab=capture_3}
C {lab_pin.sym} 2990 2850 0 0 {name=l80 lab=capture_4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 3100 2850 0 0 {name=x127 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3060 2850 0 0 {name=l81 lab=capture_4}
C {lab_pin.sym} 3140 2850 0 0 {name=l82 lab=capture_5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 3250 2850 0 0 {name=x128 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3210 2850 0 0 {name=l83 lab=capture_5}
C {lab_pin.sym} 3290 2850 0 0 {name=l84 lab=capture_6}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 3400 2850 0 0 {name=x129 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3360 2850 0 0 {name=l85 lab=capture_6}
C {lab_pin.sym} 3440 2850 0 0 {name=l86 lab=capture_7}
C {sky130_stdcells/buf_1.sym} 3550 2850 0 0 {name=x130 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3510 2850 0 0 {name=l87 lab=capture_7}
C {lab_pin.sym} 3590 2850 0 0 {name=l88 lab=capture_8}
C {sky130_stdcells/buf_1.sym} 3700 2850 0 0 {name=x131 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3660 2850 0 0 {name=l89 lab=capture_9}
C {lab_pin.sym} 3740 2850 0 0 {name=l90 lab=tap_capture}
C {sky130_stdcells/buf_1.sym} 2500 3000 0 0 {name=x132 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 3000 0 0 {name=l91 lab=tap_capture}
C {lab_pin.sym} 2540 3000 0 0 {name=l92 lab=tap_writeback}
T {write-back after capture} 2440 3070 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 0 600 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 580 0 0 {name=l93 lab=tap_guard}
C {lab_pin.sym} -60 620 0 0 {name=l94 lab=run}
C {lab_pin.sym} 60 600 0 0 {name=l95 lab=early}
C {sky130_stdcells/and2b_1.sym} 400 600 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 580 0 0 {name=l96 lab=tap_compare}
C {lab_pin.sym} 340 620 0 0 {name=l97 lab=run}
C {lab_pin.sym} 460 600 0 0 {name=l98 lab=xor_precharge}
C {sky130_stdcells/nor2_1.sym} 0 800 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 780 0 0 {name=l99 lab=run}
C {lab_pin.sym} -60 820 0 0 {name=l100 lab=match_precharge}
C {lab_pin.sym} 60 800 0 0 {name=l101 lab=match_precharge_n}
C {sky130_stdcells/nor2_1.sym} 200 800 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 780 0 0 {name=l102 lab=tap_evaluate}
C {lab_pin.sym} 140 820 0 0 {name=l103 lab=match_precharge_n}
C {lab_pin.sym} 260 800 0 0 {name=l104 lab=match_precharge}
C {sky130_stdcells/nor2_1.sym} 400 800 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 780 0 0 {name=l105 lab=tap_compare}
C {lab_pin.sym} 340 820 0 0 {name=l106 lab=compare}
C {lab_pin.sym} 460 800 0 0 {name=l107 lab=compare_n}
C {sky130_stdcells/nor2_1.sym} 600 800 0 0 {name=x26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 780 0 0 {name=l108 lab=tap_release}
C {lab_pin.sym} 540 820 0 0 {name=l109 lab=compare_n}
C {lab_pin.sym} 660 800 0 0 {name=l110 lab=compare}
C {sky130_stdcells/nor2_1.sym} 800 800 0 0 {name=x27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 780 0 0 {name=l111 lab=tap_evaluate}
C {lab_pin.sym} 740 820 0 0 {name=l112 lab=evaluate}
C {lab_pin.sym} 860 800 0 0 {name=l113 lab=evaluate_n}
C {sky130_stdcells/nor2_1.sym} 1000 800 0 0 {name=x28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 780 0 0 {name=l114 lab=tap_release}
C {lab_pin.sym} 940 820 0 0 {name=l115 lab=evaluate_n}
C {lab_pin.sym} 1060 800 0 0 {name=l116 lab=evaluate}
C {sky130_stdcells/nor2_1.sym} 0 1000 0 0 {name=x29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 980 0 0 {name=l117 lab=tap_line}
C {lab_pin.sym} -60 1020 0 0 {name=l118 lab=read_window}
C {lab_pin.sym} 60 1000 0 0 {name=l119 lab=read_window_n}
C {sky130_stdcells/nor2_1.sym} 200 1000 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 980 0 0 {name=l120 lab=tap_capture}
C {lab_pin.sym} 140 1020 0 0 {name=l121 lab=read_window_n}
C {lab_pin.sym} 260 1000 0 0 {name=l122 lab=read_window}
C {sky130_stdcells/nor2_1.sym} 400 1000 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 980 0 0 {name=l123 lab=tap_line}
C {lab_pin.sym} 340 1020 0 0 {name=l124 lab=word}
C {lab_pin.sym} 460 1000 0 0 {name=l125 lab=word_n}
C {sky130_stdcells/nor2_1.sym} 600 1000 0 0 {name=x32 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 980 0 0 {name=l126 lab=xor_precharge}
C {lab_pin.sym} 540 1020 0 0 {name=l127 lab=word_n}
C {lab_pin.sym} 660 1000 0 0 {name=l128 lab=word}
C {sky130_stdcells/nor2_1.sym} 800 1000 0 0 {name=x33 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 980 0 0 {name=l129 lab=tap_writeback}
C {lab_pin.sym} 740 1020 0 0 {name=l130 lab=writeback}
C {lab_pin.sym} 860 1000 0 0 {name=l131 lab=writeback_n}
C {sky130_stdcells/nor2_1.sym} 1000 1000 0 0 {name=x34 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 980 0 0 {name=l132 lab=xor_precharge}
C {lab_pin.sym} 940 1020 0 0 {name=l133 lab=writeback_n}
C {lab_pin.sym} 1060 1000 0 0 {name=l134 lab=writeback}
C {sky130_stdcells/nor2_1.sym} 1200 1000 0 0 {name=x35 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 980 0 0 {name=l135 lab=tap_capture}
C {lab_pin.sym} 1140 1020 0 0 {name=l136 lab=restore}
C {lab_pin.sym} 1260 1000 0 0 {name=l137 lab=restore_n}
C {sky130_stdcells/nor2_1.sym} 1400 1000 0 0 {name=x36 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 980 0 0 {name=l138 lab=xor_precharge}
C {lab_pin.sym} 1340 1020 0 0 {name=l139 lab=restore_n}
C {lab_pin.sym} 1460 1000 0 0 {name=l140 lab=restore}
C {sky130_stdcells/a21oi_4.sym} 1800 -400 0 0 {name=x40 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1720 -440 0 0 {name=l141 lab=CLK}
C {lab_pin.sym} 1720 -400 0 0 {name=l142 lab=clock_late_n}
C {lab_pin.sym} 1720 -360 0 0 {name=l143 lab=xor_precharge}
C {lab_pin.sym} 1880 -400 0 0 {name=l144 lab=PRENG}
T {x4: 16 word-line drivers and 16 fF, clock on the fast input} 1740 -330 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_4.sym} 1800 -250 0 0 {name=x41 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1720 -290 0 0 {name=l145 lab=CLK}
C {lab_pin.sym} 1720 -250 0 0 {name=l146 lab=clock_late_n}
C {lab_pin.sym} 1720 -210 0 0 {name=l147 lab=match_precharge}
C {lab_pin.sym} 1880 -250 0 0 {name=l148 lab=PRECHN}
T {x4: 16 match-line senses} 1740 -180 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 1800 -100 0 0 {name=x42 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 -120 0 0 {name=l149 lab=search_q}
C {lab_pin.sym} 1740 -80 0 0 {name=l150 lab=compare}
C {lab_pin.sym} 1860 -100 0 0 {name=l151 lab=SRCHEN}
T {x4: 16 bit-line drivers and 32 fF} 1740 -30 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 1800 50 0 0 {name=x43 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 30 0 0 {name=l152 lab=search_q}
C {lab_pin.sym} 1740 70 0 0 {name=l153 lab=evaluate}
C {lab_pin.sym} 1860 50 0 0 {name=l154 lab=EVALG}
C {sky130_stdcells/and3b_4.sym} 1800 200 0 0 {name=x44 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 160 0 0 {name=l155 lab=tap_release}
C {lab_pin.sym} 1740 200 0 0 {name=l156 lab=tap_sense}
C {lab_pin.sym} 1740 240 0 0 {name=l157 lab=search_q}
C {lab_pin.sym} 1860 200 0 0 {name=l158 lab=SAE}
T {x4: 16 sense latch clocks} 1740 270 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 1800 350 0 0 {name=x45 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 330 0 0 {name=l159 lab=read_q}
C {lab_pin.sym} 1740 370 0 0 {name=l160 lab=read_window}
C {lab_pin.sym} 1860 350 0 0 {name=l161 lab=RLEN}
C {sky130_stdcells/and2_4.sym} 1800 500 0 0 {name=x46 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 480 0 0 {name=l162 lab=read_q}
C {lab_pin.sym} 1740 520 0 0 {name=l163 lab=read_window}
C {lab_pin.sym} 1860 500 0 0 {name=l164 lab=RDLAT}
T {x4: 16 column senses and 16 bit-line drivers} 1740 570 0 0 0.2 0.2 {}
C {sky130_stdcells/a22oi_1.sym} 1500 650 0 0 {name=x47 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1420 590 0 0 {name=l165 lab=write_op}
C {lab_pin.sym} 1420 630 0 0 {name=l166 lab=word}
C {lab_pin.sym} 1420 670 0 0 {name=l167 lab=refresh_op}
C {lab_pin.sym} 1420 710 0 0 {name=l168 lab=writeback}
C {lab_pin.sym} 1580 650 0 0 {name=l169 lab=word_off}
C {sky130_stdcells/nand2_2.sym} 1500 500 0 0 {name=x55 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 480 0 0 {name=l170 lab=CLK}
C {lab_pin.sym} 1440 520 0 0 {name=l171 lab=clock_late_n}
C {lab_pin.sym} 1560 500 0 0 {name=l172 lab=settled}
T {x2: boundary over, releases the line drive} 1440 570 0 0 0.2 0.2 {}
C {sky130_stdcells/a211oi_4.sym} 1800 650 0 0 {name=x48 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1720 590 0 0 {name=l173 lab=CLK}
C {lab_pin.sym} 1720 630 0 0 {name=l174 lab=clock_late_n}
C {lab_pin.sym} 1720 670 0 0 {name=l175 lab=early}
C {lab_pin.sym} 1720 710 0 0 {name=l176 lab=word_off}
C {lab_pin.sym} 1880 650 0 0 {name=l177 lab=WLEN}
T {x4: the old word closes one gate after the clock} 1740 720 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 1500 850 0 0 {name=x49 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1420 810 0 0 {name=l178 lab=refresh_op}
C {lab_pin.sym} 1420 850 0 0 {name=l179 lab=restore}
C {lab_pin.sym} 1420 890 0 0 {name=l180 lab=write_op}
C {lab_pin.sym} 1580 850 0 0 {name=l181 lab=drive_off}
C {sky130_stdcells/inv_2.sym} 1100 1500 0 0 {name=x57 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 1500 0 0 {name=l182 lab=settled}
C {lab_pin.sym} 1140 1500 0 0 {name=l183 lab=boundary}
C {sky130_stdcells/nor2_4.sym} 1800 850 0 0 {name=x50 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 830 0 0 {name=l184 lab=boundary}
C {lab_pin.sym} 1740 870 0 0 {name=l185 lab=drive_off}
C {lab_pin.sym} 1860 850 0 0 {name=l186 lab=WREN}
T {x4: 16 bit-line drivers and 32 fF, two-high pull-up for a sharp guard edge} 1740 920 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 1800 1050 0 0 {name=x51 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 1030 0 0 {name=l187 lab=refresh_op}
C {lab_pin.sym} 1740 1070 0 0 {name=l188 lab=restore}
C {lab_pin.sym} 1860 1050 0 0 {name=l189 lab=REF}
C {sky130_stdcells/a22oi_1.sym} 1500 1200 0 0 {name=x52 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1420 1140 0 0 {name=l190 lab=search_q}
C {lab_pin.sym} 1420 1180 0 0 {name=l191 lab=compare}
C {lab_pin.sym} 1420 1220 0 0 {name=l192 lab=read_q}
C {lab_pin.sym} 1420 1260 0 0 {name=l193 lab=read_window_hold}
C {lab_pin.sym} 1580 1200 0 0 {name=l194 lab=lines_free}
C {sky130_stdcells/a21oi_1.sym} 1500 1350 0 0 {name=x53 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1420 1310 0 0 {name=l195 lab=refresh_op}
C {lab_pin.sym} 1420 1350 0 0 {name=l196 lab=word}
C {lab_pin.sym} 1420 1390 0 0 {name=l197 lab=write_op}
C {lab_pin.sym} 1580 1350 0 0 {name=l198 lab=not_writing}
C {sky130_stdcells/and3_4.sym} 1800 1300 0 0 {name=x54 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 1260 0 0 {name=l199 lab=lines_free}
C {lab_pin.sym} 1740 1300 0 0 {name=l200 lab=not_writing}
C {lab_pin.sym} 1740 1340 0 0 {name=l201 lab=settled}
C {lab_pin.sym} 1860 1300 0 0 {name=l202 lab=BLPRE}
T {x4: 16 bit-line drivers and 32 fF} 1740 1370 0 0 0.2 0.2 {}
T {an x trit reads about 0.3 ns after a 0 or 1} 5000 2870 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 5000 2950 0 0 {name=x133 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4960 2950 0 0 {name=l900 lab=capture_8}
C {lab_pin.sym} 5040 2950 0 0 {name=l901 lab=capture_9}
T {lines stay free until the column latches have captured} 5000 3070 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 5000 3150 0 0 {name=x134 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4960 3150 0 0 {name=l902 lab=read_window}
C {lab_pin.sym} 5040 3150 0 0 {name=l903 lab=read_window_late}
C {sky130_stdcells/or2_1.sym} 5300 3150 0 0 {name=x135 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 5240 3130 0 0 {name=l904 lab=read_window}
C {lab_pin.sym} 5240 3170 0 0 {name=l905 lab=read_window_late}
C {lab_pin.sym} 5360 3150 0 0 {name=l906 lab=read_window_hold}
