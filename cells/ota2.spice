* ota2: two-stage Miller OTA, PMOS input, common-mode control through the tail
.subckt ota2 inp inn outp outn cmfb ibn vdd vss

* bias diode and PMOS bias branch
* NMOS unit is 1u/1u at 1 uA, PMOS unit is 2u/1u at 1 uA
* 2 uA from the bias cell, two units
XMN0 ibn ibn vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one unit into the PMOS diode
XMN1 pb ibn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one PMOS unit
XMP0 pb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* common-mode control
* Any gate in the first stage reaches the output through two inversions, so cmfb passes through
* its own inverting branch before it sets the tail, to keep the common-mode loop negative.
* one unit, near 1 uA with cmfb at the ibn voltage
XMNC pc cmfb vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one PMOS unit
XMPC pc pc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first stage
* Tail of 4 uA, one unit fixed from pb and two steered by the cmfb branch. MN1 and MNC run about 30%
* above their 1 uA because their drains sit high, so three units give the 4 uA the loads take with
* cmfb close to the ibn voltage.
XMP1A tail pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1B tail pc vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide pair in weak inversion for gm, well on the source
XMP2 o1p inp tail tail sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP3 o1n inn tail tail sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* current-source loads, 2 uA, two units
XMN2 o1p ibn vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 o1n ibn vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
* four units, 4 uA with the first stage near the ibn voltage
XMN6 outp o1p vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN7 outn o1n vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* three PMOS units, about 4 uA
XMP4 outp pb vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP5 outn pb vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Miller compensation with nulling resistors
* 0.4 pF against the pair's gm gives about 16 MHz
XCCP o1p zp cap_cmim w=16.27u l=16.27u
XCCN o1n zn cap_cmim w=16.27u l=16.27u
* a little above 1/gm of MN6, puts the zero in the left half plane
XRZP zp outp vss rppd w=0.5e-6 l=30e-6 b=0 m=1
XRZN zn outn vss rppd w=0.5e-6 l=30e-6 b=0 m=1

.ends
