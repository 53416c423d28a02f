* ota1, two-stage Miller OTA with resistive-sense CMFB

* Split form, sense node cms and error-pair gate cmg brought out for the common-mode loop test
.subckt ota1_split inp inn outp outn ibn cms cmg vdd vss

* bias
XMNB ibn ibn vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; diode for the 2 uA bias, long for matching and flicker
XMNM pb ibn vss vss sg13_lv_nmos w=6.4u l=4u ng=2 as=2.18p ad=2.18p ps=13.48u pd=13.48u  ; narrower than XMNB to offset its higher drain voltage
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; PMOS reference, 1 uA per 2u finger
XMPC ncb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 uA for the cascode bias
XMNCB ncb ncb vss vss sg13_lv_nmos w=0.8u l=8u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; narrow long diode, sets about 0.15 V across the load below the cascode

* input stage
XMPT tail pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 8 uA tail
XMP1 d1p inp tail tail sg13_lv_pmos w=80u l=2u ng=4 as=27.2p ad=27.2p ps=160.68u pd=160.68u  ; weak inversion for gm, large area for flicker
XMP2 d1n inn tail tail sg13_lv_pmos w=80u l=2u ng=4 as=27.2p ad=27.2p ps=160.68u pd=160.68u  ; matches XMP1
XMC3 d1p ncb s1p vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; cascode, wide for a low saturation voltage at ff_hot
XMC4 d1n ncb s1n vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; matches XMC3
XMF3 s1p ibn vss vss sg13_lv_nmos w=12u l=4u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; fixed 3 uA of the 4 uA load, large area for flicker
XMF4 s1n ibn vss vss sg13_lv_nmos w=12u l=4u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; matches XMF3
XMN3 s1p cmc vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; controlled 1 uA, copy of the CMFB diode
XMN4 s1n cmc vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches XMN3

* output stage
XMP5 outp pb vdd vdd sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; 12 uA
XMN5 outp d1p vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; sets stage 1 near 0.4 V for cascode headroom
XMP6 outn pb vdd vdd sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; matches XMP5
XMN6 outn d1n vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; matches XMN5

* Miller compensation
XCCP d1p zp cap_cmim w=22u l=22u  ; 0.73 pF
XRZP zp outp vss rppd w=1e-6 l=85e-6 b=0 m=1  ; 22 kOhm nulling resistor, left-half-plane zero near the unity-gain frequency
XCCN d1n zn cap_cmim w=22u l=22u  ; matches XCCP
XRZN zn outn vss rppd w=1e-6 l=85e-6 b=0 m=1  ; matches XRZP

* common-mode sense
* 1 MOhm each side as ten units of the divider's 100 kOhm, so both sides interleave in one straight array
XRSP1 outp rsp1 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1  ; 1 MOhm in all, keeps the output-stage gain
XRSP2 rsp1 rsp2 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSP3 rsp2 rsp3 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSP4 rsp3 rsp4 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSP5 rsp4 rsp5 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSP6 rsp5 rsp6 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSP7 rsp6 rsp7 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSP8 rsp7 rsp8 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSP9 rsp8 rsp9 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSP10 rsp9 cms vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN1 outn rsn1 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1  ; matches XRSP
XRSN2 rsn1 rsn2 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN3 rsn2 rsn3 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN4 rsn3 rsn4 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN5 rsn4 rsn5 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN6 rsn5 rsn6 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN7 rsn6 rsn7 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN8 rsn7 rsn8 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN9 rsn8 rsn9 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRSN10 rsn9 cms vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XCSP outp cms cap_cmim w=11.5u l=11.5u  ; 0.2 pF bypass, well above the error-pair gate
XCSN outn cms cap_cmim w=11.5u l=11.5u  ; matches XCSP

* reference at 5/12 of the supply
XRT1 vdd rt1 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1  ; 100 kOhm units, 7 on top and 5 below, 1 uA
XRT2 rt1 rt2 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRT3 rt2 rt3 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRT4 rt3 rt4 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRT5 rt4 rt5 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRT6 rt5 rt6 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRT7 rt6 vref vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRB1 vref rb1 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRB2 rb1 rb2 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRB3 rb2 rb3 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRB4 rb3 rb4 vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1
XRB5 rb4 vss vss rppd w=0.5e-6 l=196.6e-6 b=0 m=1

* error pair, PMOS so that it keeps headroom at 1.08 V
XMPET etail pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA, half the common-mode loop gain for phase margin
XMPE1 cmc cmg etail etail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; short to keep its gate light against the sense capacitors
XMPE2 cmr vref etail etail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; matches XMPE1
XMND1 cmc cmc vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 uA diode feeding the controlled loads
XMND2 cmr cmr vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balances XMND1
.ends ota1_split

.subckt ota1 inp inn outp outn ibn vdd vss
Xcore inp inn outp outn ibn cms cms vdd vss ota1_split
.ends ota1
