* RF card whose rgo vanishes at rfmode=1
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ rshg          =  'rfmode * 3.0'              rgo           =  '(1 - rfmode) * 40.0'
