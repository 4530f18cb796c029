* lna10g: coupling of the spirals at their floorplan places, written by `fortank size designs/lna10g.tcl`
* For the top level of a deck whose instance of lna10g is xdut.
* M = -2.567 pH
klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.00278486
* M = -0.655 pH
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.000692069
* M = -1.157 pH
klg_ls l.xdut.xlg.l1 l.xdut.xls.l1 -0.00275971
* M = -2.177 pH
kltank_lm l.xdut.xltank.l1 l.xdut.xlm.l1 -0.00229568
* M = -0.1131 pH
kltank_ls l.xdut.xltank.l1 l.xdut.xls.l1 -0.000269233
* M = -1.035 pH
klm_ls l.xdut.xlm.l1 l.xdut.xls.l1 -0.00239891
