* card_no_vgs.lib: card.lib with VGS_MAX of the pmos card left out
.model sg13g2_lv_nmos_psp psp103va       type          =  +1
+ level         =  103.60
+ VGS_MAX = 1.6 VGD_MAX = 1.7 VGB_MAX = 1.8
+ VDS_MAX = 1.65 VDB_MAX = 1.6 VSB_MAX = 1.6

.model sg13g2_lv_nmos_psp_rf pspnqs103va  type          =  +1
+ VGS_MAX = 0.1 VGD_MAX = 0.1 VGB_MAX = 0.1
+ VDS_MAX = 0.1 VDB_MAX = 0.1 VSB_MAX = 0.1

.model sg13g2_lv_pmos_psp psp103va       type          =  -1
+ level         =  103.60
+ VGD_MAX = 1.6 VGB_MAX = 1.7
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
