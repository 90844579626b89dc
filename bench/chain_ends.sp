RINDA chain bench at the ends of the code range, with mismatch
* code 0 or 1023 comes from the row's at = {code = ...}
.include $ROOT/bench/chain_body.spice
.csparam ideal = {0.3 + code*3.9/1024}

.save v(fara) v(hold1)
.options klu
.control
tran 5n 6u

* settled far end against the code's ideal level
meas tran vfar find v(fara) at=5.9u
meas tran vhold find v(hold1) at=5.9u
let dev = 1e3*(vfar - ideal)
let hdev = 1e3*(vhold - ideal)
echo "end_dev_mv = $&dev"
echo "end_hold_dev_mv = $&hdev"
rusage all
.endc
.end
