Pad capacitance at 1 GHz
.include spice/io_pad.sp

Vvdd vdd 0 {vdd}
Vvss vss 0 0
* pad held at the mean line level
Vpad pad 0 DC 0.42 AC 1
Xpad pad vdd vss io_pad

.ac lin 1 1G 1G

.control
set num_threads=1
run
let cpad = -imag(i(vpad))/(2*pi*frequency)
let cpad_ff = real(cpad)*1e15
echo "cpad_ff = $&cpad_ff"
.endc
.end
