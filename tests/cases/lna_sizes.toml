# A small LNA for the schematic tests, 20 fingers a side, in the form of the LNA's sizes file

[M1]
device = "sg13_lv_nmos"
w = 2.5
l = 0.13
nf = 20

[CN]
fingers = 10

[lna]
mirror_fingers = 2
lg = { turns = 2.0, width = 8.0, space = 3.0, od = 200.0, centertap = false, shape = "octagon" }
ls = { turns = 1.0, width = 10.0, space = 3.0, od = 150.0, centertap = true, shape = "octagon" }
ld = { turns = 1.5, width = 8.0, space = 3.0, od = 160.0, centertap = true, shape = "octagon" }
cin = { w = 36.46, l = 36.46 }
cout = { w = 14.09, l = 14.09 }
cbyp = { w = 55.725, l = 55.725, count = 6 }
rcs = { w = 10.0, l = 0.5 }
rcd = { w = 10.0, l = 0.885 }
rfeed = { w = 1.0, l = 19.075 }
rbyp = { w = 60.0, l = 0.885 }
rmirror = { w = 2.0, l = 2.815 }
