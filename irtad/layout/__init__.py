"""Layout generation for Irtad cells (Magic Tcl on SKY130)."""
