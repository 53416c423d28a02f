* bias: mirrors the bench current to both OTAs
.subckt bias ibias ibn1 ibn2 vdd vss

* input diode and mirrors, 1:1
* long devices for matching, and a simple mirror because 1.08 V at -40 C leaves no room for a cascode on the diode side
XMP0 ibias ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 ibn1 ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 ibn2 ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
