* lna10g: coupling of the spirals at their floorplan places, written by `fortank size designs/lna10g.tcl`
* For the top level of a deck whose instance of lna10g is xdut.
* M = -2.388 pH
klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.00258839
* M = -0.695 pH
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.000733719
* M = -0.9212 pH
klg_ls l.xdut.xlg.l1 l.xdut.xls.l1 -0.00266541
* M = -2.537 pH
kltank_lm l.xdut.xltank.l1 l.xdut.xlm.l1 -0.00267454
* M = 0.005408 pH
kltank_ls l.xdut.xltank.l1 l.xdut.xls.l1 1.56264e-05
* M = -0.6751 pH
klm_ls l.xdut.xlm.l1 l.xdut.xls.l1 -0.00189944
