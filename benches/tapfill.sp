bislice_tap and bislice_fill: supply current of the lone slices

* Each slice has its own supply source, so each current is that slice's alone
Vtap vdd_tap 0 {vdd}
Vfill vdd_fill 0 {vdd}
Xtap vdd_tap 0 bislice_tap
Xfill vdd_fill 0 bislice_fill

.control
op
* A source delivering current reads negative, so both are printed as magnitudes
let tap_na = abs(i(vtap)) * 1e9
let fill_na = abs(i(vfill)) * 1e9
echo "tap_supply_current_na = $&tap_na"
echo "fill_supply_current_na = $&fill_na"
.endc
.end
