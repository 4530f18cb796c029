* the largest coupling first
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.005
kltank_lm l.xdut.xltank.l1 l.xdut.xlm.l1 0.004
klg_ltank l.xdut.xlg.l1 l.xdut.xltank.l1 -0.003
