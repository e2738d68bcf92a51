# slipflop cell generators
