* lna10g: coupling of the spirals at their floorplan places, written by `fortank size designs/lna10g.tcl`
* For the top level of a deck whose instance of lna10g is xdut.
* M = -3.514 pH
klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.00310038
* M = -1.785 pH
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.00102832
* M = -1.567 pH
klg_ls l.xdut.xlg.l1 l.xdut.xls.l1 -0.0030612
* M = -4.654 pH
kltank_lm l.xdut.xltank.l1 l.xdut.xlm.l1 -0.00330962
* M = 0.1052 pH
kltank_ls l.xdut.xltank.l1 l.xdut.xls.l1 0.000253681
* M = -1.623 pH
klm_ls l.xdut.xlm.l1 l.xdut.xls.l1 -0.00255469
