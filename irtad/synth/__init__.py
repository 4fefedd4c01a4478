"""`irtad synth`: the loop filters of the CIFB and CIFF modulators, from the DT prototype to component values."""
