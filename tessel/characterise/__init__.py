"""Liberty characterisation of the tessel row cells with ngspice."""
