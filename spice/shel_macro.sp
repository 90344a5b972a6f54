.subckt shel_macro CLK SRCH WR RD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SEL12 SEL13 SEL14 SEL15 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10
+ D1_11 D1_12 D1_13 D1_14 D1_15 D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10
+ D0_11 D0_12 D0_13 D0_14 D0_15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 Q1_0 Q1_1 Q1_2 Q1_3 Q1_4
+ Q1_5 Q1_6 Q1_7 Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15 Q0_0 Q0_1 Q0_2 Q0_3 Q0_4
+ Q0_5 Q0_6 Q0_7 Q0_8 Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15 VDD VSS

* clock to the input registers and the timing block
xclock CLK VSS VSS VDD VDD clki sky130_fd_sc_hd__clkbuf_16

* input registers, same flip-flop and clock as the request registers in shel_timing
xselreg0 clki SEL0 VSS VSS VDD VDD selr0 sky130_fd_sc_hd__dfxtp_1
xselreg1 clki SEL1 VSS VSS VDD VDD selr1 sky130_fd_sc_hd__dfxtp_1
xselreg2 clki SEL2 VSS VSS VDD VDD selr2 sky130_fd_sc_hd__dfxtp_1
xselreg3 clki SEL3 VSS VSS VDD VDD selr3 sky130_fd_sc_hd__dfxtp_1
xselreg4 clki SEL4 VSS VSS VDD VDD selr4 sky130_fd_sc_hd__dfxtp_1
xselreg5 clki SEL5 VSS VSS VDD VDD selr5 sky130_fd_sc_hd__dfxtp_1
xselreg6 clki SEL6 VSS VSS VDD VDD selr6 sky130_fd_sc_hd__dfxtp_1
xselreg7 clki SEL7 VSS VSS VDD VDD selr7 sky130_fd_sc_hd__dfxtp_1
xselreg8 clki SEL8 VSS VSS VDD VDD selr8 sky130_fd_sc_hd__dfxtp_1
xselreg9 clki SEL9 VSS VSS VDD VDD selr9 sky130_fd_sc_hd__dfxtp_1
xselreg10 clki SEL10 VSS VSS VDD VDD selr10 sky130_fd_sc_hd__dfxtp_1
xselreg11 clki SEL11 VSS VSS VDD VDD selr11 sky130_fd_sc_hd__dfxtp_1
xselreg12 clki SEL12 VSS VSS VDD VDD selr12 sky130_fd_sc_hd__dfxtp_1
xselreg13 clki SEL13 VSS VSS VDD VDD selr13 sky130_fd_sc_hd__dfxtp_1
xselreg14 clki SEL14 VSS VSS VDD VDD selr14 sky130_fd_sc_hd__dfxtp_1
xselreg15 clki SEL15 VSS VSS VDD VDD selr15 sky130_fd_sc_hd__dfxtp_1
xd1reg0 clki D1_0 VSS VSS VDD VDD d1r0 sky130_fd_sc_hd__dfxtp_1
xd0reg0 clki D0_0 VSS VSS VDD VDD d0r0 sky130_fd_sc_hd__dfxtp_1
xd1reg1 clki D1_1 VSS VSS VDD VDD d1r1 sky130_fd_sc_hd__dfxtp_1
xd0reg1 clki D0_1 VSS VSS VDD VDD d0r1 sky130_fd_sc_hd__dfxtp_1
xd1reg2 clki D1_2 VSS VSS VDD VDD d1r2 sky130_fd_sc_hd__dfxtp_1
xd0reg2 clki D0_2 VSS VSS VDD VDD d0r2 sky130_fd_sc_hd__dfxtp_1
xd1reg3 clki D1_3 VSS VSS VDD VDD d1r3 sky130_fd_sc_hd__dfxtp_1
xd0reg3 clki D0_3 VSS VSS VDD VDD d0r3 sky130_fd_sc_hd__dfxtp_1
xd1reg4 clki D1_4 VSS VSS VDD VDD d1r4 sky130_fd_sc_hd__dfxtp_1
xd0reg4 clki D0_4 VSS VSS VDD VDD d0r4 sky130_fd_sc_hd__dfxtp_1
xd1reg5 clki D1_5 VSS VSS VDD VDD d1r5 sky130_fd_sc_hd__dfxtp_1
xd0reg5 clki D0_5 VSS VSS VDD VDD d0r5 sky130_fd_sc_hd__dfxtp_1
xd1reg6 clki D1_6 VSS VSS VDD VDD d1r6 sky130_fd_sc_hd__dfxtp_1
xd0reg6 clki D0_6 VSS VSS VDD VDD d0r6 sky130_fd_sc_hd__dfxtp_1
xd1reg7 clki D1_7 VSS VSS VDD VDD d1r7 sky130_fd_sc_hd__dfxtp_1
xd0reg7 clki D0_7 VSS VSS VDD VDD d0r7 sky130_fd_sc_hd__dfxtp_1
xd1reg8 clki D1_8 VSS VSS VDD VDD d1r8 sky130_fd_sc_hd__dfxtp_1
xd0reg8 clki D0_8 VSS VSS VDD VDD d0r8 sky130_fd_sc_hd__dfxtp_1
xd1reg9 clki D1_9 VSS VSS VDD VDD d1r9 sky130_fd_sc_hd__dfxtp_1
xd0reg9 clki D0_9 VSS VSS VDD VDD d0r9 sky130_fd_sc_hd__dfxtp_1
xd1reg10 clki D1_10 VSS VSS VDD VDD d1r10 sky130_fd_sc_hd__dfxtp_1
xd0reg10 clki D0_10 VSS VSS VDD VDD d0r10 sky130_fd_sc_hd__dfxtp_1
xd1reg11 clki D1_11 VSS VSS VDD VDD d1r11 sky130_fd_sc_hd__dfxtp_1
xd0reg11 clki D0_11 VSS VSS VDD VDD d0r11 sky130_fd_sc_hd__dfxtp_1
xd1reg12 clki D1_12 VSS VSS VDD VDD d1r12 sky130_fd_sc_hd__dfxtp_1
xd0reg12 clki D0_12 VSS VSS VDD VDD d0r12 sky130_fd_sc_hd__dfxtp_1
xd1reg13 clki D1_13 VSS VSS VDD VDD d1r13 sky130_fd_sc_hd__dfxtp_1
xd0reg13 clki D0_13 VSS VSS VDD VDD d0r13 sky130_fd_sc_hd__dfxtp_1
xd1reg14 clki D1_14 VSS VSS VDD VDD d1r14 sky130_fd_sc_hd__dfxtp_1
xd0reg14 clki D0_14 VSS VSS VDD VDD d0r14 sky130_fd_sc_hd__dfxtp_1
xd1reg15 clki D1_15 VSS VSS VDD VDD d1r15 sky130_fd_sc_hd__dfxtp_1
xd0reg15 clki D0_15 VSS VSS VDD VDD d0r15 sky130_fd_sc_hd__dfxtp_1
xselwire0 selr0 VSS shel_bit_wire
xselwire1 selr1 VSS shel_bit_wire
xselwire2 selr2 VSS shel_bit_wire
xselwire3 selr3 VSS shel_bit_wire
xselwire4 selr4 VSS shel_bit_wire
xselwire5 selr5 VSS shel_bit_wire
xselwire6 selr6 VSS shel_bit_wire
xselwire7 selr7 VSS shel_bit_wire
xselwire8 selr8 VSS shel_bit_wire
xselwire9 selr9 VSS shel_bit_wire
xselwire10 selr10 VSS shel_bit_wire
xselwire11 selr11 VSS shel_bit_wire
xselwire12 selr12 VSS shel_bit_wire
xselwire13 selr13 VSS shel_bit_wire
xselwire14 selr14 VSS shel_bit_wire
xselwire15 selr15 VSS shel_bit_wire
xd1wire0 d1r0 VSS shel_bit_wire
xd0wire0 d0r0 VSS shel_bit_wire
xd1wire1 d1r1 VSS shel_bit_wire
xd0wire1 d0r1 VSS shel_bit_wire
xd1wire2 d1r2 VSS shel_bit_wire
xd0wire2 d0r2 VSS shel_bit_wire
xd1wire3 d1r3 VSS shel_bit_wire
xd0wire3 d0r3 VSS shel_bit_wire
xd1wire4 d1r4 VSS shel_bit_wire
xd0wire4 d0r4 VSS shel_bit_wire
xd1wire5 d1r5 VSS shel_bit_wire
xd0wire5 d0r5 VSS shel_bit_wire
xd1wire6 d1r6 VSS shel_bit_wire
xd0wire6 d0r6 VSS shel_bit_wire
xd1wire7 d1r7 VSS shel_bit_wire
xd0wire7 d0r7 VSS shel_bit_wire
xd1wire8 d1r8 VSS shel_bit_wire
xd0wire8 d0r8 VSS shel_bit_wire
xd1wire9 d1r9 VSS shel_bit_wire
xd0wire9 d0r9 VSS shel_bit_wire
xd1wire10 d1r10 VSS shel_bit_wire
xd0wire10 d0r10 VSS shel_bit_wire
xd1wire11 d1r11 VSS shel_bit_wire
xd0wire11 d0r11 VSS shel_bit_wire
xd1wire12 d1r12 VSS shel_bit_wire
xd0wire12 d0r12 VSS shel_bit_wire
xd1wire13 d1r13 VSS shel_bit_wire
xd0wire13 d0r13 VSS shel_bit_wire
xd1wire14 d1r14 VSS shel_bit_wire
xd0wire14 d0r14 VSS shel_bit_wire
xd1wire15 d1r15 VSS shel_bit_wire
xd0wire15 d0r15 VSS shel_bit_wire

* timing
xtiming clki SRCH WR RD blpre srchen wren ref rdlat preng evalg prechn sae wlen rlen VDD VSS
+ shel_timing
xglobal preng evalg wlen rlen blpre srchen wren ref rdlat prechn sae VSS shel_global_wires

* array
xarray selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7 selr8 selr9 selr10 selr11 selr12
+ selr13 selr14 selr15 d1r0 d1r1 d1r2 d1r3 d1r4 d1r5 d1r6 d1r7 d1r8 d1r9 d1r10 d1r11 d1r12
+ d1r13 d1r14 d1r15 d0r0 d0r1 d0r2 d0r3 d0r4 d0r5 d0r6 d0r7 d0r8 d0r9 d0r10 d0r11 d0r12
+ d0r13 d0r14 d0r15 blpre srchen wren ref rdlat preng evalg prechn sae wlen rlen MATCH0
+ MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12
+ MATCH13 MATCH14 MATCH15 Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7 Q1_8 Q1_9 Q1_10 Q1_11
+ Q1_12 Q1_13 Q1_14 Q1_15 Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7 Q0_8 Q0_9 Q0_10 Q0_11
+ Q0_12 Q0_13 Q0_14 Q0_15 VDD VSS shel_array
.ends
