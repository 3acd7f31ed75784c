Clock-pin capacitance of one latch against the m=15 instance that stands in for 15 bits
.include spice/cmos_latch.sp

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vckb ckb 0 0

* clock pins held high, so each latch is open and its data input low
Vone ck_one 0 DC {vdd} AC 1
Xone vss ck_one ckb q_one vdd vss cmos_latch
Vmany ck_many 0 DC {vdd} AC 1
Xmany vss ck_many ckb q_many vdd vss cmos_latch m=15

.ac lin 1 1G 1G

.control
set num_threads=1
run
let c_one = -imag(i(vone))/(2*pi*frequency)
let c_many = -imag(i(vmany))/(2*pi*frequency)
let latch_ck_ff = real(c_one)*1e15
let load_ratio = real(c_many/c_one)
echo "latch_ck_ff = $&latch_ck_ff"
echo "load_ratio = $&load_ratio"
.endc
.end
