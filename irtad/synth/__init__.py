"""irtad synth: the DT-to-CT loop filter, its scaling, RC spread and component values."""
