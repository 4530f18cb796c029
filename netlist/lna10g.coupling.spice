* lna10g: coupling of the spirals at their floorplan places, written by `fortank size designs/lna10g.tcl`
* For the top level of a deck whose instance of lna10g is xdut.
* M = -4.969 pH
klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.00438493
* M = -3.3 pH
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.00190145
* M = -1.865 pH
klg_ls l.xdut.xlg.l1 l.xdut.xls.l1 -0.0036423
* M = -6.076 pH
kltank_lm l.xdut.xltank.l1 l.xdut.xlm.l1 -0.00432041
* M = 0.003641 pH
kltank_ls l.xdut.xltank.l1 l.xdut.xls.l1 8.77574e-06
* M = -2.76 pH
klm_ls l.xdut.xlm.l1 l.xdut.xls.l1 -0.0043442
