[library]
cells = ["quad_nmos", "quad nmos"]
