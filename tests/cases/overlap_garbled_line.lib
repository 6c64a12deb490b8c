* lv nmos card with a parameter that lost its equals sign
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ swjunasym     =  0.0                         wot           = -1e-08
+ dwq           = -1e-08                       wvaro         =  0.0
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                                           epsroxo          3.9
+ toxovo        =  '2.2404e-09*sg13g2_lv_nmos_toxovo'
+ lov           =  '2.9423e-08 -((1-pre_layout)*9e-09 )'                                      novo          =  3.5714e+25
+ cfrw          =  '2e-16 / ng'
