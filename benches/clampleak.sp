* Clamp leakage at 1.8 V

* Rail ramped to a fixed 1.8 V at every corner, through a sense resistor
VRAIL supply 0 PWL(0 0 10u {1.8 + 0})
RSENSE supply rail 1k
XDRIVE rail gate 0 clamp_drive
XSHUNT rail gate 0 clamp_shunt

* Start the window 300 us after the ramp, far past the gate's settling through the pull-down
.tran 100n 400u

.control
set num_threads=1
save v(rail) i(vrail)
run

* Average the settled current
meas tran ileak_amps avg i(vrail) from=300u to=400u
let ileak_na = -ileak_amps*1e9
echo "ileak_na = $&ileak_na"
.endc
.end
