.subckt shel_macro CLK SRCH WR RD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SEL12 SEL13 SEL14 SEL15 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10
+ D1_11 D1_12 D1_13 D1_14 D1_15 D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10
+ D0_11 D0_12 D0_13 D0_14 D0_15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 Q1_0 Q1_1 Q1_2 Q1_3 Q1_4
+ Q1_5 Q1_6 Q1_7 Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15 Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5
+ Q0_6 Q0_7 Q0_8 Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15 VDD VSS

* timing, with the clock buffer and the request registers
xtiming CLK SRCH WR RD clki blpre dis drv hold wben wbenn rdlat pre evalg prechn sae wlen
+ rlen VDD VSS shel_timing
xglobal pre evalg wlen rlen blpre dis drv hold wben wbenn rdlat prechn sae clki VSS shel_global_wires

* input registers
xselreg0 clki SEL0 selr0 selrn0 VDD VSS shel_dff
xselwire0 selr0 VSS shel_bit_wire
xselreg1 clki SEL1 selr1 selrn1 VDD VSS shel_dff
xselwire1 selr1 VSS shel_bit_wire
xselreg2 clki SEL2 selr2 selrn2 VDD VSS shel_dff
xselwire2 selr2 VSS shel_bit_wire
xselreg3 clki SEL3 selr3 selrn3 VDD VSS shel_dff
xselwire3 selr3 VSS shel_bit_wire
xselreg4 clki SEL4 selr4 selrn4 VDD VSS shel_dff
xselwire4 selr4 VSS shel_bit_wire
xselreg5 clki SEL5 selr5 selrn5 VDD VSS shel_dff
xselwire5 selr5 VSS shel_bit_wire
xselreg6 clki SEL6 selr6 selrn6 VDD VSS shel_dff
xselwire6 selr6 VSS shel_bit_wire
xselreg7 clki SEL7 selr7 selrn7 VDD VSS shel_dff
xselwire7 selr7 VSS shel_bit_wire
xselreg8 clki SEL8 selr8 selrn8 VDD VSS shel_dff
xselwire8 selr8 VSS shel_bit_wire
xselreg9 clki SEL9 selr9 selrn9 VDD VSS shel_dff
xselwire9 selr9 VSS shel_bit_wire
xselreg10 clki SEL10 selr10 selrn10 VDD VSS shel_dff
xselwire10 selr10 VSS shel_bit_wire
xselreg11 clki SEL11 selr11 selrn11 VDD VSS shel_dff
xselwire11 selr11 VSS shel_bit_wire
xselreg12 clki SEL12 selr12 selrn12 VDD VSS shel_dff
xselwire12 selr12 VSS shel_bit_wire
xselreg13 clki SEL13 selr13 selrn13 VDD VSS shel_dff
xselwire13 selr13 VSS shel_bit_wire
xselreg14 clki SEL14 selr14 selrn14 VDD VSS shel_dff
xselwire14 selr14 VSS shel_bit_wire
xselreg15 clki SEL15 selr15 selrn15 VDD VSS shel_dff
xselwire15 selr15 VSS shel_bit_wire
xd1reg0 clki D1_0 d1r0 d1rn0 VDD VSS shel_dff
xd1wire0 d1r0 VSS shel_bit_wire
xd1nwire0 d1rn0 VSS shel_bit_wire
xd0reg0 clki D0_0 d0r0 d0rn0 VDD VSS shel_dff
xd0wire0 d0r0 VSS shel_bit_wire
xd0nwire0 d0rn0 VSS shel_bit_wire
xd1reg1 clki D1_1 d1r1 d1rn1 VDD VSS shel_dff
xd1wire1 d1r1 VSS shel_bit_wire
xd1nwire1 d1rn1 VSS shel_bit_wire
xd0reg1 clki D0_1 d0r1 d0rn1 VDD VSS shel_dff
xd0wire1 d0r1 VSS shel_bit_wire
xd0nwire1 d0rn1 VSS shel_bit_wire
xd1reg2 clki D1_2 d1r2 d1rn2 VDD VSS shel_dff
xd1wire2 d1r2 VSS shel_bit_wire
xd1nwire2 d1rn2 VSS shel_bit_wire
xd0reg2 clki D0_2 d0r2 d0rn2 VDD VSS shel_dff
xd0wire2 d0r2 VSS shel_bit_wire
xd0nwire2 d0rn2 VSS shel_bit_wire
xd1reg3 clki D1_3 d1r3 d1rn3 VDD VSS shel_dff
xd1wire3 d1r3 VSS shel_bit_wire
xd1nwire3 d1rn3 VSS shel_bit_wire
xd0reg3 clki D0_3 d0r3 d0rn3 VDD VSS shel_dff
xd0wire3 d0r3 VSS shel_bit_wire
xd0nwire3 d0rn3 VSS shel_bit_wire
xd1reg4 clki D1_4 d1r4 d1rn4 VDD VSS shel_dff
xd1wire4 d1r4 VSS shel_bit_wire
xd1nwire4 d1rn4 VSS shel_bit_wire
xd0reg4 clki D0_4 d0r4 d0rn4 VDD VSS shel_dff
xd0wire4 d0r4 VSS shel_bit_wire
xd0nwire4 d0rn4 VSS shel_bit_wire
xd1reg5 clki D1_5 d1r5 d1rn5 VDD VSS shel_dff
xd1wire5 d1r5 VSS shel_bit_wire
xd1nwire5 d1rn5 VSS shel_bit_wire
xd0reg5 clki D0_5 d0r5 d0rn5 VDD VSS shel_dff
xd0wire5 d0r5 VSS shel_bit_wire
xd0nwire5 d0rn5 VSS shel_bit_wire
xd1reg6 clki D1_6 d1r6 d1rn6 VDD VSS shel_dff
xd1wire6 d1r6 VSS shel_bit_wire
xd1nwire6 d1rn6 VSS shel_bit_wire
xd0reg6 clki D0_6 d0r6 d0rn6 VDD VSS shel_dff
xd0wire6 d0r6 VSS shel_bit_wire
xd0nwire6 d0rn6 VSS shel_bit_wire
xd1reg7 clki D1_7 d1r7 d1rn7 VDD VSS shel_dff
xd1wire7 d1r7 VSS shel_bit_wire
xd1nwire7 d1rn7 VSS shel_bit_wire
xd0reg7 clki D0_7 d0r7 d0rn7 VDD VSS shel_dff
xd0wire7 d0r7 VSS shel_bit_wire
xd0nwire7 d0rn7 VSS shel_bit_wire
xd1reg8 clki D1_8 d1r8 d1rn8 VDD VSS shel_dff
xd1wire8 d1r8 VSS shel_bit_wire
xd1nwire8 d1rn8 VSS shel_bit_wire
xd0reg8 clki D0_8 d0r8 d0rn8 VDD VSS shel_dff
xd0wire8 d0r8 VSS shel_bit_wire
xd0nwire8 d0rn8 VSS shel_bit_wire
xd1reg9 clki D1_9 d1r9 d1rn9 VDD VSS shel_dff
xd1wire9 d1r9 VSS shel_bit_wire
xd1nwire9 d1rn9 VSS shel_bit_wire
xd0reg9 clki D0_9 d0r9 d0rn9 VDD VSS shel_dff
xd0wire9 d0r9 VSS shel_bit_wire
xd0nwire9 d0rn9 VSS shel_bit_wire
xd1reg10 clki D1_10 d1r10 d1rn10 VDD VSS shel_dff
xd1wire10 d1r10 VSS shel_bit_wire
xd1nwire10 d1rn10 VSS shel_bit_wire
xd0reg10 clki D0_10 d0r10 d0rn10 VDD VSS shel_dff
xd0wire10 d0r10 VSS shel_bit_wire
xd0nwire10 d0rn10 VSS shel_bit_wire
xd1reg11 clki D1_11 d1r11 d1rn11 VDD VSS shel_dff
xd1wire11 d1r11 VSS shel_bit_wire
xd1nwire11 d1rn11 VSS shel_bit_wire
xd0reg11 clki D0_11 d0r11 d0rn11 VDD VSS shel_dff
xd0wire11 d0r11 VSS shel_bit_wire
xd0nwire11 d0rn11 VSS shel_bit_wire
xd1reg12 clki D1_12 d1r12 d1rn12 VDD VSS shel_dff
xd1wire12 d1r12 VSS shel_bit_wire
xd1nwire12 d1rn12 VSS shel_bit_wire
xd0reg12 clki D0_12 d0r12 d0rn12 VDD VSS shel_dff
xd0wire12 d0r12 VSS shel_bit_wire
xd0nwire12 d0rn12 VSS shel_bit_wire
xd1reg13 clki D1_13 d1r13 d1rn13 VDD VSS shel_dff
xd1wire13 d1r13 VSS shel_bit_wire
xd1nwire13 d1rn13 VSS shel_bit_wire
xd0reg13 clki D0_13 d0r13 d0rn13 VDD VSS shel_dff
xd0wire13 d0r13 VSS shel_bit_wire
xd0nwire13 d0rn13 VSS shel_bit_wire
xd1reg14 clki D1_14 d1r14 d1rn14 VDD VSS shel_dff
xd1wire14 d1r14 VSS shel_bit_wire
xd1nwire14 d1rn14 VSS shel_bit_wire
xd0reg14 clki D0_14 d0r14 d0rn14 VDD VSS shel_dff
xd0wire14 d0r14 VSS shel_bit_wire
xd0nwire14 d0rn14 VSS shel_bit_wire
xd1reg15 clki D1_15 d1r15 d1rn15 VDD VSS shel_dff
xd1wire15 d1r15 VSS shel_bit_wire
xd1nwire15 d1rn15 VSS shel_bit_wire
xd0reg15 clki D0_15 d0r15 d0rn15 VDD VSS shel_dff
xd0wire15 d0r15 VSS shel_bit_wire
xd0nwire15 d0rn15 VSS shel_bit_wire

* array
xarray selr0 selr1 selr2 selr3 selr4 selr5 selr6 selr7 selr8 selr9 selr10 selr11 selr12
+ selr13 selr14 selr15 d1r0 d1r1 d1r2 d1r3 d1r4 d1r5 d1r6 d1r7 d1r8 d1r9 d1r10 d1r11 d1r12
+ d1r13 d1r14 d1r15 d1rn0 d1rn1 d1rn2 d1rn3 d1rn4 d1rn5 d1rn6 d1rn7 d1rn8 d1rn9 d1rn10
+ d1rn11 d1rn12 d1rn13 d1rn14 d1rn15 d0r0 d0r1 d0r2 d0r3 d0r4 d0r5 d0r6 d0r7 d0r8 d0r9 d0r10
+ d0r11 d0r12 d0r13 d0r14 d0r15 d0rn0 d0rn1 d0rn2 d0rn3 d0rn4 d0rn5 d0rn6 d0rn7 d0rn8 d0rn9
+ d0rn10 d0rn11 d0rn12 d0rn13 d0rn14 d0rn15 blpre dis drv hold wben wbenn rdlat pre evalg
+ prechn sae wlen rlen MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9
+ MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7
+ Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15 Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7 Q0_8
+ Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15 VDD VSS shel_array
.ends
