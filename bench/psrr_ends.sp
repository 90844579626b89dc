RINDA psrr bench at the ends of the code range, sample gate open
* code 0 or 1023 comes from the row's at = {code = ...}
.include $ROOT/bench/psrr_chain.spice
.end
