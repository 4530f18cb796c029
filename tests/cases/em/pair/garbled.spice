* a coefficient that is no number
klg_lm l.xdut.xlg.l1 l.xdut.xlm.l1 -0.00x5
