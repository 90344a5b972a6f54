.subckt shel_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL RL PREN EVAL ML PRECHN SAE VREF MATCH VDD VSS
xpair0 BL0 BLB0 BL1 BLB1 WL RL PREN EVAL ML VDD VSS shel_pair
xpair1 BL2 BLB2 BL3 BLB3 WL RL PREN EVAL ML VDD VSS shel_pair
xpair2 BL4 BLB4 BL5 BLB5 WL RL PREN EVAL ML VDD VSS shel_pair
xpair3 BL6 BLB6 BL7 BLB7 WL RL PREN EVAL ML VDD VSS shel_pair
xpair4 BL8 BLB8 BL9 BLB9 WL RL PREN EVAL ML VDD VSS shel_pair
xpair5 BL10 BLB10 BL11 BLB11 WL RL PREN EVAL ML VDD VSS shel_pair
xpair6 BL12 BLB12 BL13 BLB13 WL RL PREN EVAL ML VDD VSS shel_pair
xpair7 BL14 BLB14 BL15 BLB15 WL RL PREN EVAL ML VDD VSS shel_pair
xsense ML PRECHN SAE VREF MATCH VDD VSS shel_mlsense
.ends
