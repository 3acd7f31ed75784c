.subckt io_pad pad vdd vss
XD1 vdd pad vss diodevdd_2kv
XD2 vdd pad vss diodevss_2kv
* wire estimate: pad metal, 98 fF tops the diodes' 52 fF at 0.42 V up to 150 fF
Cpad pad vss 98f
.ends io_pad
