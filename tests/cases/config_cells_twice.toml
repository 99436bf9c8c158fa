[library]
cells = ["quad_nmos", "ring_psub", "quad_nmos"]
