.subckt shel_array SELR0 SELR1 SELR2 SELR3 SELR4 SELR5 SELR6 SELR7 SELR8 SELR9 SELR10 SELR11
+ SELR12 SELR13 SELR14 SELR15 D1R0 D1R1 D1R2 D1R3 D1R4 D1R5 D1R6 D1R7 D1R8 D1R9 D1R10 D1R11
+ D1R12 D1R13 D1R14 D1R15 D1RN0 D1RN1 D1RN2 D1RN3 D1RN4 D1RN5 D1RN6 D1RN7 D1RN8 D1RN9 D1RN10
+ D1RN11 D1RN12 D1RN13 D1RN14 D1RN15 D0R0 D0R1 D0R2 D0R3 D0R4 D0R5 D0R6 D0R7 D0R8 D0R9 D0R10
+ D0R11 D0R12 D0R13 D0R14 D0R15 D0RN0 D0RN1 D0RN2 D0RN3 D0RN4 D0RN5 D0RN6 D0RN7 D0RN8 D0RN9
+ D0RN10 D0RN11 D0RN12 D0RN13 D0RN14 D0RN15 BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRE EVALG
+ PRECHN SAE WLEN RLEN MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9
+ MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7
+ Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15 Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7 Q0_8
+ Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15 VDD VSS

* words
xwldrv0 SELR0 WLEN RLEN PRE wl0 rl0 pren0 VDD VSS shel_wldrv
xrow0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 rl0 pren0 EVALG
+ ml0 PRECHN SAE vref MATCH0 VDD VSS shel_row
xwldrv1 SELR1 WLEN RLEN PRE wl1 rl1 pren1 VDD VSS shel_wldrv
xrow1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl1 rl1 pren1 EVALG
+ ml1 PRECHN SAE vref MATCH1 VDD VSS shel_row
xwldrv2 SELR2 WLEN RLEN PRE wl2 rl2 pren2 VDD VSS shel_wldrv
xrow2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl2 rl2 pren2 EVALG
+ ml2 PRECHN SAE vref MATCH2 VDD VSS shel_row
xwldrv3 SELR3 WLEN RLEN PRE wl3 rl3 pren3 VDD VSS shel_wldrv
xrow3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl3 rl3 pren3 EVALG
+ ml3 PRECHN SAE vref MATCH3 VDD VSS shel_row
xwldrv4 SELR4 WLEN RLEN PRE wl4 rl4 pren4 VDD VSS shel_wldrv
xrow4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl4 rl4 pren4 EVALG
+ ml4 PRECHN SAE vref MATCH4 VDD VSS shel_row
xwldrv5 SELR5 WLEN RLEN PRE wl5 rl5 pren5 VDD VSS shel_wldrv
xrow5 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl5 rl5 pren5 EVALG
+ ml5 PRECHN SAE vref MATCH5 VDD VSS shel_row
xwldrv6 SELR6 WLEN RLEN PRE wl6 rl6 pren6 VDD VSS shel_wldrv
xrow6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl6 rl6 pren6 EVALG
+ ml6 PRECHN SAE vref MATCH6 VDD VSS shel_row
xwldrv7 SELR7 WLEN RLEN PRE wl7 rl7 pren7 VDD VSS shel_wldrv
xrow7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl7 rl7 pren7 EVALG
+ ml7 PRECHN SAE vref MATCH7 VDD VSS shel_row
xwldrv8 SELR8 WLEN RLEN PRE wl8 rl8 pren8 VDD VSS shel_wldrv
xrow8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl8 rl8 pren8 EVALG
+ ml8 PRECHN SAE vref MATCH8 VDD VSS shel_row
xwldrv9 SELR9 WLEN RLEN PRE wl9 rl9 pren9 VDD VSS shel_wldrv
xrow9 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl9 rl9 pren9 EVALG
+ ml9 PRECHN SAE vref MATCH9 VDD VSS shel_row
xwldrv10 SELR10 WLEN RLEN PRE wl10 rl10 pren10 VDD VSS shel_wldrv
xrow10 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl10 rl10 pren10
+ EVALG ml10 PRECHN SAE vref MATCH10 VDD VSS shel_row
xwldrv11 SELR11 WLEN RLEN PRE wl11 rl11 pren11 VDD VSS shel_wldrv
xrow11 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl11 rl11 pren11
+ EVALG ml11 PRECHN SAE vref MATCH11 VDD VSS shel_row
xwldrv12 SELR12 WLEN RLEN PRE wl12 rl12 pren12 VDD VSS shel_wldrv
xrow12 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl12 rl12 pren12
+ EVALG ml12 PRECHN SAE vref MATCH12 VDD VSS shel_row
xwldrv13 SELR13 WLEN RLEN PRE wl13 rl13 pren13 VDD VSS shel_wldrv
xrow13 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl13 rl13 pren13
+ EVALG ml13 PRECHN SAE vref MATCH13 VDD VSS shel_row
xwldrv14 SELR14 WLEN RLEN PRE wl14 rl14 pren14 VDD VSS shel_wldrv
xrow14 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl14 rl14 pren14
+ EVALG ml14 PRECHN SAE vref MATCH14 VDD VSS shel_row
xwldrv15 SELR15 WLEN RLEN PRE wl15 rl15 pren15 VDD VSS shel_wldrv
xrow15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl15 rl15 pren15
+ EVALG ml15 PRECHN SAE vref MATCH15 VDD VSS shel_row

* columns
xbldrv0 D1R0 D1RN0 D0R0 D0RN0 wb1n0 wb0n0 BLPRE DIS DRV HOLD WBEN WBENN bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 BLPRE DIS RDLAT Q1_0 Q0_0 wb1n0 wb0n0 VDD VSS shel_colsense
xcolumn0 bl0 blb0 VSS shel_column_wires
xbldrv1 D1R1 D1RN1 D0R1 D0RN1 wb1n1 wb0n1 BLPRE DIS DRV HOLD WBEN WBENN bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 BLPRE DIS RDLAT Q1_1 Q0_1 wb1n1 wb0n1 VDD VSS shel_colsense
xcolumn1 bl1 blb1 VSS shel_column_wires
xbldrv2 D1R2 D1RN2 D0R2 D0RN2 wb1n2 wb0n2 BLPRE DIS DRV HOLD WBEN WBENN bl2 blb2 VDD VSS shel_bldrv
xcolsense2 bl2 blb2 BLPRE DIS RDLAT Q1_2 Q0_2 wb1n2 wb0n2 VDD VSS shel_colsense
xcolumn2 bl2 blb2 VSS shel_column_wires
xbldrv3 D1R3 D1RN3 D0R3 D0RN3 wb1n3 wb0n3 BLPRE DIS DRV HOLD WBEN WBENN bl3 blb3 VDD VSS shel_bldrv
xcolsense3 bl3 blb3 BLPRE DIS RDLAT Q1_3 Q0_3 wb1n3 wb0n3 VDD VSS shel_colsense
xcolumn3 bl3 blb3 VSS shel_column_wires
xbldrv4 D1R4 D1RN4 D0R4 D0RN4 wb1n4 wb0n4 BLPRE DIS DRV HOLD WBEN WBENN bl4 blb4 VDD VSS shel_bldrv
xcolsense4 bl4 blb4 BLPRE DIS RDLAT Q1_4 Q0_4 wb1n4 wb0n4 VDD VSS shel_colsense
xcolumn4 bl4 blb4 VSS shel_column_wires
xbldrv5 D1R5 D1RN5 D0R5 D0RN5 wb1n5 wb0n5 BLPRE DIS DRV HOLD WBEN WBENN bl5 blb5 VDD VSS shel_bldrv
xcolsense5 bl5 blb5 BLPRE DIS RDLAT Q1_5 Q0_5 wb1n5 wb0n5 VDD VSS shel_colsense
xcolumn5 bl5 blb5 VSS shel_column_wires
xbldrv6 D1R6 D1RN6 D0R6 D0RN6 wb1n6 wb0n6 BLPRE DIS DRV HOLD WBEN WBENN bl6 blb6 VDD VSS shel_bldrv
xcolsense6 bl6 blb6 BLPRE DIS RDLAT Q1_6 Q0_6 wb1n6 wb0n6 VDD VSS shel_colsense
xcolumn6 bl6 blb6 VSS shel_column_wires
xbldrv7 D1R7 D1RN7 D0R7 D0RN7 wb1n7 wb0n7 BLPRE DIS DRV HOLD WBEN WBENN bl7 blb7 VDD VSS shel_bldrv
xcolsense7 bl7 blb7 BLPRE DIS RDLAT Q1_7 Q0_7 wb1n7 wb0n7 VDD VSS shel_colsense
xcolumn7 bl7 blb7 VSS shel_column_wires
xbldrv8 D1R8 D1RN8 D0R8 D0RN8 wb1n8 wb0n8 BLPRE DIS DRV HOLD WBEN WBENN bl8 blb8 VDD VSS shel_bldrv
xcolsense8 bl8 blb8 BLPRE DIS RDLAT Q1_8 Q0_8 wb1n8 wb0n8 VDD VSS shel_colsense
xcolumn8 bl8 blb8 VSS shel_column_wires
xbldrv9 D1R9 D1RN9 D0R9 D0RN9 wb1n9 wb0n9 BLPRE DIS DRV HOLD WBEN WBENN bl9 blb9 VDD VSS shel_bldrv
xcolsense9 bl9 blb9 BLPRE DIS RDLAT Q1_9 Q0_9 wb1n9 wb0n9 VDD VSS shel_colsense
xcolumn9 bl9 blb9 VSS shel_column_wires
xbldrv10 D1R10 D1RN10 D0R10 D0RN10 wb1n10 wb0n10 BLPRE DIS DRV HOLD WBEN WBENN bl10 blb10 VDD VSS shel_bldrv
xcolsense10 bl10 blb10 BLPRE DIS RDLAT Q1_10 Q0_10 wb1n10 wb0n10 VDD VSS shel_colsense
xcolumn10 bl10 blb10 VSS shel_column_wires
xbldrv11 D1R11 D1RN11 D0R11 D0RN11 wb1n11 wb0n11 BLPRE DIS DRV HOLD WBEN WBENN bl11 blb11 VDD VSS shel_bldrv
xcolsense11 bl11 blb11 BLPRE DIS RDLAT Q1_11 Q0_11 wb1n11 wb0n11 VDD VSS shel_colsense
xcolumn11 bl11 blb11 VSS shel_column_wires
xbldrv12 D1R12 D1RN12 D0R12 D0RN12 wb1n12 wb0n12 BLPRE DIS DRV HOLD WBEN WBENN bl12 blb12 VDD VSS shel_bldrv
xcolsense12 bl12 blb12 BLPRE DIS RDLAT Q1_12 Q0_12 wb1n12 wb0n12 VDD VSS shel_colsense
xcolumn12 bl12 blb12 VSS shel_column_wires
xbldrv13 D1R13 D1RN13 D0R13 D0RN13 wb1n13 wb0n13 BLPRE DIS DRV HOLD WBEN WBENN bl13 blb13 VDD VSS shel_bldrv
xcolsense13 bl13 blb13 BLPRE DIS RDLAT Q1_13 Q0_13 wb1n13 wb0n13 VDD VSS shel_colsense
xcolumn13 bl13 blb13 VSS shel_column_wires
xbldrv14 D1R14 D1RN14 D0R14 D0RN14 wb1n14 wb0n14 BLPRE DIS DRV HOLD WBEN WBENN bl14 blb14 VDD VSS shel_bldrv
xcolsense14 bl14 blb14 BLPRE DIS RDLAT Q1_14 Q0_14 wb1n14 wb0n14 VDD VSS shel_colsense
xcolumn14 bl14 blb14 VSS shel_column_wires
xbldrv15 D1R15 D1RN15 D0R15 D0RN15 wb1n15 wb0n15 BLPRE DIS DRV HOLD WBEN WBENN bl15 blb15 VDD VSS shel_bldrv
xcolsense15 bl15 blb15 BLPRE DIS RDLAT Q1_15 Q0_15 wb1n15 wb0n15 VDD VSS shel_colsense
xcolumn15 bl15 blb15 VSS shel_column_wires

xvref vref VDD VSS shel_vref
.ends
