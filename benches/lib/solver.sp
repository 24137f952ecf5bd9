* SPARSE SOLVER
* KLU factors and solves the whole circuit five times faster than the
* default solver in the transients (doc/notes/signoff-time.md). The DC
* decks and .noise keep the default: KLU lost Newton in the trim bench's
* temperature sweeps at up to eight of the kit's fifteen process and resistor
* corners, and it breaks .noise.
.options klu
