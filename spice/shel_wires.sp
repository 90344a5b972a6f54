* estimated wire loads of the levels above the leaves, 0.2 fF per um of routed line
* these stand in for extraction until a level is drawn; a word that a bench reduces to one
* pair keeps its row wires, and the drawn row brings its own

* word row: ML, WL, RL, PREN and EVAL each run the 80 um of 8 pairs
.subckt shel_row_wires ML WL RL PREN EVAL VSS
cml   ML   VSS 16f
cwl   WL   VSS 16f
crl   RL   VSS 16f
cpren PREN VSS 16f
ceval EVAL VSS 16f
.ends

* column: BL and BLB from the array's edge to the drivers and the sense (20 um); a drawn row
* carries its own segment of both lines
.subckt shel_column_wires BL BLB VSS
cbl  BL  VSS 4f
cblb BLB VSS 4f
.ends

* BL and BLB across words that a bench draws with no row, 1.5 fF a word as in the drawn row
.subckt shel_column_segments BL BLB VSS words=1
cbl  BL  VSS {words*1.5f}
cblb BLB VSS {words*1.5f}
.ends

* global enables: along the 16 word-line drivers (80 um), along the 16 columns (160 um), along
* the 16 match-line senses (80 um), and the register clock to the 48 registers (250 um)
.subckt shel_global_wires PRE EVALG WLEN RLEN BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRECHN SAE CLKI VSS
cpre    PRE    VSS 16f
cevalg  EVALG  VSS 16f
cwlen   WLEN   VSS 16f
crlen   RLEN   VSS 16f
cblpre  BLPRE  VSS 32f
cdis    DIS    VSS 32f
cdrv    DRV    VSS 32f
chold   HOLD   VSS 32f
cwben   WBEN   VSS 32f
cwbenn  WBENN  VSS 32f
crdlat  RDLAT  VSS 32f
cprechn PRECHN VSS 16f
csae    SAE    VSS 16f
cclki   CLKI   VSS 50f
.ends

.subckt shel_bit_wire A VSS
ca A VSS 10f
.ends

* evaluate line of a word that a bench reduces to one pair: the drawn row's 23 fF of wire and
* about 1.9 fF of gate for each of its seven other evaluate devices
.subckt shel_eval_rest EVAL VSS
ceval EVAL VSS 36f
.ends
