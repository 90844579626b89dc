RINDA psrr bench: VDDA to held output at mid-code, sample gate open
.param code=512
.include $ROOT/bench/psrr_chain.spice
.end
