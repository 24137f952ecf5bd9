* SPARSE SOLVER
* KLU factors and solves the whole circuit five times faster than the
* default solver (doc/notes/signoff-time.md). .noise keeps the default,
* because KLU breaks it.
.options klu
