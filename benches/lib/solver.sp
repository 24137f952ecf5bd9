* SPARSE SOLVER
* KLU factors and solves the whole circuit about twice as fast as the
* default solver. .noise keeps the default, because KLU breaks it.
.options klu
