"""imphase receiver lane: bench and model code."""
