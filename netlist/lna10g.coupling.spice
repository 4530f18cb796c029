* lna10g: coupling of the spirals at their floorplan places, written by `fortank size designs/lna10g.tcl`
* For the top level of a deck whose instance of lna10g is xdut.
* M = -2.311 pH
klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.00257161
* M = -0.5821 pH
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.000630805
* M = -1.131 pH
klg_ls l.xdut.xlg.l1 l.xdut.xls.l1 -0.00269705
* M = -2.102 pH
kltank_lm l.xdut.xltank.l1 l.xdut.xlm.l1 -0.00221571
* M = -0.1222 pH
kltank_ls l.xdut.xltank.l1 l.xdut.xls.l1 -0.000283615
* M = -1.067 pH
klm_ls l.xdut.xlm.l1 l.xdut.xls.l1 -0.00241117
