# slipflop characterisation
