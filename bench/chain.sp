RINDA chain bench: one DAC tap, sample gate and buffer, mid-code, with mismatch
.param code=512
.include $ROOT/bench/chain_body.spice

.save v(fara) v(hold1)
.options klu
.control
tran 5n 6u

* settled far end against code 512 (2.25 V)
meas tran vfar find v(fara) at=5.9u
meas tran vhold find v(hold1) at=5.9u
let dev = 1e3*(vfar - 2.25)
let hdev = 1e3*(vhold - 2.25)
echo "mid_dev_mv = $&dev"
echo "hold_dev_mv = $&hdev"
rusage all
.endc
.end
