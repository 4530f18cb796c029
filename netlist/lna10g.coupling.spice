* lna10g: coupling of the spirals at their floorplan places, written by `fortank size designs/lna10g.tcl`
* For the top level of a deck whose instance of lna10g is xdut.
* M = -2.279 pH
klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.00253583
* M = -0.5728 pH
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.00062069
* M = -1.113 pH
klg_ls l.xdut.xlg.l1 l.xdut.xls.l1 -0.00265444
* M = -2.077 pH
kltank_lm l.xdut.xltank.l1 l.xdut.xlm.l1 -0.00218974
* M = -0.12 pH
kltank_ls l.xdut.xltank.l1 l.xdut.xls.l1 -0.000278361
* M = -1.053 pH
klm_ls l.xdut.xlm.l1 l.xdut.xls.l1 -0.00237804
