"""Error and noise model of the letread-potentiostat read chain."""
