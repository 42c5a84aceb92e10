Powtick MIM unit and group of eight read at 256 MHz

* CAPACITORS
* The same 1.1 um plate as the bank's units, each on its own 1 V AC source
VUNIT unit 0 dc 0 ac 1
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
VGROUP group 0 dc 0 ac 1
XGROUP group 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8

.control
ac lin 1 256meg 256meg
let unit_ff = -imag(i(vunit))/(2*pi*256e6)*1e15
let group8_ff = -imag(i(vgroup))/(2*pi*256e6)*1e15
echo "unit_ff = $&unit_ff"
echo "group8_ff = $&group8_ff"
.endc
.end
