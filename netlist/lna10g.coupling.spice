* lna10g: coupling of the spirals at their floorplan places, written by `fortank size designs/lna10g.tcl`
* For the top level of a deck whose instance of lna10g is xdut.
* M = -2.295 pH
klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.00255364
* M = -0.5775 pH
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.000625724
* M = -1.122 pH
klg_ls l.xdut.xlg.l1 l.xdut.xls.l1 -0.00267564
* M = -2.089 pH
kltank_lm l.xdut.xltank.l1 l.xdut.xlm.l1 -0.00220268
* M = -0.1211 pH
kltank_ls l.xdut.xltank.l1 l.xdut.xls.l1 -0.000280974
* M = -1.06 pH
klm_ls l.xdut.xlm.l1 l.xdut.xls.l1 -0.00239454
