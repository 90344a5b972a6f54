.subckt shel_array SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12
+ SEL13 SEL14 SEL15 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12
+ D1_13 D1_14 D1_15 D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10 D0_11 D0_12
+ D0_13 D0_14 D0_15 BLPRE SRCHEN WREN REF RDLAT PRENG EVALG PRECHN SAE WLEN RLEN MATCH0
+ MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12
+ MATCH13 MATCH14 MATCH15 Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7 Q1_8 Q1_9 Q1_10 Q1_11
+ Q1_12 Q1_13 Q1_14 Q1_15 Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7 Q0_8 Q0_9 Q0_10 Q0_11
+ Q0_12 Q0_13 Q0_14 Q0_15 VDD VSS

* words
xwldrv0 SEL0 WLEN RLEN PRENG EVALG wl0 rl0 pren0 eval0 VDD VSS shel_wldrv
xrow0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 rl0 pren0
+ eval0 ml0 PRECHN SAE vref MATCH0 VDD VSS shel_row
xrowwires0 ml0 wl0 rl0 pren0 eval0 VSS shel_row_wires
xwldrv1 SEL1 WLEN RLEN PRENG EVALG wl1 rl1 pren1 eval1 VDD VSS shel_wldrv
xrow1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl1 rl1 pren1
+ eval1 ml1 PRECHN SAE vref MATCH1 VDD VSS shel_row
xrowwires1 ml1 wl1 rl1 pren1 eval1 VSS shel_row_wires
xwldrv2 SEL2 WLEN RLEN PRENG EVALG wl2 rl2 pren2 eval2 VDD VSS shel_wldrv
xrow2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl2 rl2 pren2
+ eval2 ml2 PRECHN SAE vref MATCH2 VDD VSS shel_row
xrowwires2 ml2 wl2 rl2 pren2 eval2 VSS shel_row_wires
xwldrv3 SEL3 WLEN RLEN PRENG EVALG wl3 rl3 pren3 eval3 VDD VSS shel_wldrv
xrow3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl3 rl3 pren3
+ eval3 ml3 PRECHN SAE vref MATCH3 VDD VSS shel_row
xrowwires3 ml3 wl3 rl3 pren3 eval3 VSS shel_row_wires
xwldrv4 SEL4 WLEN RLEN PRENG EVALG wl4 rl4 pren4 eval4 VDD VSS shel_wldrv
xrow4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl4 rl4 pren4
+ eval4 ml4 PRECHN SAE vref MATCH4 VDD VSS shel_row
xrowwires4 ml4 wl4 rl4 pren4 eval4 VSS shel_row_wires
xwldrv5 SEL5 WLEN RLEN PRENG EVALG wl5 rl5 pren5 eval5 VDD VSS shel_wldrv
xrow5 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl5 rl5 pren5
+ eval5 ml5 PRECHN SAE vref MATCH5 VDD VSS shel_row
xrowwires5 ml5 wl5 rl5 pren5 eval5 VSS shel_row_wires
xwldrv6 SEL6 WLEN RLEN PRENG EVALG wl6 rl6 pren6 eval6 VDD VSS shel_wldrv
xrow6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl6 rl6 pren6
+ eval6 ml6 PRECHN SAE vref MATCH6 VDD VSS shel_row
xrowwires6 ml6 wl6 rl6 pren6 eval6 VSS shel_row_wires
xwldrv7 SEL7 WLEN RLEN PRENG EVALG wl7 rl7 pren7 eval7 VDD VSS shel_wldrv
xrow7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl7 rl7 pren7
+ eval7 ml7 PRECHN SAE vref MATCH7 VDD VSS shel_row
xrowwires7 ml7 wl7 rl7 pren7 eval7 VSS shel_row_wires
xwldrv8 SEL8 WLEN RLEN PRENG EVALG wl8 rl8 pren8 eval8 VDD VSS shel_wldrv
xrow8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl8 rl8 pren8
+ eval8 ml8 PRECHN SAE vref MATCH8 VDD VSS shel_row
xrowwires8 ml8 wl8 rl8 pren8 eval8 VSS shel_row_wires
xwldrv9 SEL9 WLEN RLEN PRENG EVALG wl9 rl9 pren9 eval9 VDD VSS shel_wldrv
xrow9 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl9 rl9 pren9
+ eval9 ml9 PRECHN SAE vref MATCH9 VDD VSS shel_row
xrowwires9 ml9 wl9 rl9 pren9 eval9 VSS shel_row_wires
xwldrv10 SEL10 WLEN RLEN PRENG EVALG wl10 rl10 pren10 eval10 VDD VSS shel_wldrv
xrow10 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl10 rl10 pren10
+ eval10 ml10 PRECHN SAE vref MATCH10 VDD VSS shel_row
xrowwires10 ml10 wl10 rl10 pren10 eval10 VSS shel_row_wires
xwldrv11 SEL11 WLEN RLEN PRENG EVALG wl11 rl11 pren11 eval11 VDD VSS shel_wldrv
xrow11 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl11 rl11 pren11
+ eval11 ml11 PRECHN SAE vref MATCH11 VDD VSS shel_row
xrowwires11 ml11 wl11 rl11 pren11 eval11 VSS shel_row_wires
xwldrv12 SEL12 WLEN RLEN PRENG EVALG wl12 rl12 pren12 eval12 VDD VSS shel_wldrv
xrow12 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl12 rl12 pren12
+ eval12 ml12 PRECHN SAE vref MATCH12 VDD VSS shel_row
xrowwires12 ml12 wl12 rl12 pren12 eval12 VSS shel_row_wires
xwldrv13 SEL13 WLEN RLEN PRENG EVALG wl13 rl13 pren13 eval13 VDD VSS shel_wldrv
xrow13 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl13 rl13 pren13
+ eval13 ml13 PRECHN SAE vref MATCH13 VDD VSS shel_row
xrowwires13 ml13 wl13 rl13 pren13 eval13 VSS shel_row_wires
xwldrv14 SEL14 WLEN RLEN PRENG EVALG wl14 rl14 pren14 eval14 VDD VSS shel_wldrv
xrow14 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl14 rl14 pren14
+ eval14 ml14 PRECHN SAE vref MATCH14 VDD VSS shel_row
xrowwires14 ml14 wl14 rl14 pren14 eval14 VSS shel_row_wires
xwldrv15 SEL15 WLEN RLEN PRENG EVALG wl15 rl15 pren15 eval15 VDD VSS shel_wldrv
xrow15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl15 rl15 pren15
+ eval15 ml15 PRECHN SAE vref MATCH15 VDD VSS shel_row
xrowwires15 ml15 wl15 rl15 pren15 eval15 VSS shel_row_wires

* columns
xbldrv0 D1_0 D0_0 wb1_0 wb0_0 BLPRE SRCHEN WREN REF RDLAT bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 RDLAT Q1_0 Q0_0 wb1_0 wb0_0 VDD VSS shel_colsense
xcolumn0 bl0 blb0 VSS shel_column_wires
xbldrv1 D1_1 D0_1 wb1_1 wb0_1 BLPRE SRCHEN WREN REF RDLAT bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 RDLAT Q1_1 Q0_1 wb1_1 wb0_1 VDD VSS shel_colsense
xcolumn1 bl1 blb1 VSS shel_column_wires
xbldrv2 D1_2 D0_2 wb1_2 wb0_2 BLPRE SRCHEN WREN REF RDLAT bl2 blb2 VDD VSS shel_bldrv
xcolsense2 bl2 blb2 RDLAT Q1_2 Q0_2 wb1_2 wb0_2 VDD VSS shel_colsense
xcolumn2 bl2 blb2 VSS shel_column_wires
xbldrv3 D1_3 D0_3 wb1_3 wb0_3 BLPRE SRCHEN WREN REF RDLAT bl3 blb3 VDD VSS shel_bldrv
xcolsense3 bl3 blb3 RDLAT Q1_3 Q0_3 wb1_3 wb0_3 VDD VSS shel_colsense
xcolumn3 bl3 blb3 VSS shel_column_wires
xbldrv4 D1_4 D0_4 wb1_4 wb0_4 BLPRE SRCHEN WREN REF RDLAT bl4 blb4 VDD VSS shel_bldrv
xcolsense4 bl4 blb4 RDLAT Q1_4 Q0_4 wb1_4 wb0_4 VDD VSS shel_colsense
xcolumn4 bl4 blb4 VSS shel_column_wires
xbldrv5 D1_5 D0_5 wb1_5 wb0_5 BLPRE SRCHEN WREN REF RDLAT bl5 blb5 VDD VSS shel_bldrv
xcolsense5 bl5 blb5 RDLAT Q1_5 Q0_5 wb1_5 wb0_5 VDD VSS shel_colsense
xcolumn5 bl5 blb5 VSS shel_column_wires
xbldrv6 D1_6 D0_6 wb1_6 wb0_6 BLPRE SRCHEN WREN REF RDLAT bl6 blb6 VDD VSS shel_bldrv
xcolsense6 bl6 blb6 RDLAT Q1_6 Q0_6 wb1_6 wb0_6 VDD VSS shel_colsense
xcolumn6 bl6 blb6 VSS shel_column_wires
xbldrv7 D1_7 D0_7 wb1_7 wb0_7 BLPRE SRCHEN WREN REF RDLAT bl7 blb7 VDD VSS shel_bldrv
xcolsense7 bl7 blb7 RDLAT Q1_7 Q0_7 wb1_7 wb0_7 VDD VSS shel_colsense
xcolumn7 bl7 blb7 VSS shel_column_wires
xbldrv8 D1_8 D0_8 wb1_8 wb0_8 BLPRE SRCHEN WREN REF RDLAT bl8 blb8 VDD VSS shel_bldrv
xcolsense8 bl8 blb8 RDLAT Q1_8 Q0_8 wb1_8 wb0_8 VDD VSS shel_colsense
xcolumn8 bl8 blb8 VSS shel_column_wires
xbldrv9 D1_9 D0_9 wb1_9 wb0_9 BLPRE SRCHEN WREN REF RDLAT bl9 blb9 VDD VSS shel_bldrv
xcolsense9 bl9 blb9 RDLAT Q1_9 Q0_9 wb1_9 wb0_9 VDD VSS shel_colsense
xcolumn9 bl9 blb9 VSS shel_column_wires
xbldrv10 D1_10 D0_10 wb1_10 wb0_10 BLPRE SRCHEN WREN REF RDLAT bl10 blb10 VDD VSS shel_bldrv
xcolsense10 bl10 blb10 RDLAT Q1_10 Q0_10 wb1_10 wb0_10 VDD VSS shel_colsense
xcolumn10 bl10 blb10 VSS shel_column_wires
xbldrv11 D1_11 D0_11 wb1_11 wb0_11 BLPRE SRCHEN WREN REF RDLAT bl11 blb11 VDD VSS shel_bldrv
xcolsense11 bl11 blb11 RDLAT Q1_11 Q0_11 wb1_11 wb0_11 VDD VSS shel_colsense
xcolumn11 bl11 blb11 VSS shel_column_wires
xbldrv12 D1_12 D0_12 wb1_12 wb0_12 BLPRE SRCHEN WREN REF RDLAT bl12 blb12 VDD VSS shel_bldrv
xcolsense12 bl12 blb12 RDLAT Q1_12 Q0_12 wb1_12 wb0_12 VDD VSS shel_colsense
xcolumn12 bl12 blb12 VSS shel_column_wires
xbldrv13 D1_13 D0_13 wb1_13 wb0_13 BLPRE SRCHEN WREN REF RDLAT bl13 blb13 VDD VSS shel_bldrv
xcolsense13 bl13 blb13 RDLAT Q1_13 Q0_13 wb1_13 wb0_13 VDD VSS shel_colsense
xcolumn13 bl13 blb13 VSS shel_column_wires
xbldrv14 D1_14 D0_14 wb1_14 wb0_14 BLPRE SRCHEN WREN REF RDLAT bl14 blb14 VDD VSS shel_bldrv
xcolsense14 bl14 blb14 RDLAT Q1_14 Q0_14 wb1_14 wb0_14 VDD VSS shel_colsense
xcolumn14 bl14 blb14 VSS shel_column_wires
xbldrv15 D1_15 D0_15 wb1_15 wb0_15 BLPRE SRCHEN WREN REF RDLAT bl15 blb15 VDD VSS shel_bldrv
xcolsense15 bl15 blb15 RDLAT Q1_15 Q0_15 wb1_15 wb0_15 VDD VSS shel_colsense
xcolumn15 bl15 blb15 VSS shel_column_wires

xvref vref VDD VSS shel_vref
.ends
