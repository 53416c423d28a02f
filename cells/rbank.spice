* rbank, gain-setting input resistors and the DAC resistor, both sides

.subckt rbank inp inn dacp dacn vgp vgn g0 g1 g2 vdd vss

* positive side, base R
XRbasep1 inp basep_1 vss rppd w=1e-6 l=233.2e-6 b=0 m=1  ; 60 kOhm unit, 1 um wide for matching
XRbasep2 basep_1 basep_2 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRbasep3 basep_2 basep_3 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRbasep4 basep_3 sbasep vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMSBp sbasep vdd vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit switch, 1.8% of R at ss_cold

* R on g0
XRg0p1 inp g0p_1 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRg0p2 g0p_1 g0p_2 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRg0p3 g0p_2 g0p_3 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRg0p4 g0p_3 sg0p vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMS0p sg0p g0 vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one unit for R

* R/2 on g1
XRg1p1 inp g1p_1 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRg1p2 g1p_1 sg1p vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMS1pa sg1p g1 vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two units for R/2
XMS1pb sg1p g1 vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* R/4 on g2
XRg2p1 inp sg2p vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMS2pa sg2p g2 vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; four units for R/4
XMS2pb sg2p g2 vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2pc sg2p g2 vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2pd sg2p g2 vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC resistor
XRdacp1 dacp dacp_1 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRdacp2 dacp_1 dacp_2 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRdacp3 dacp_2 dacp_3 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRdacp4 dacp_3 sdacp vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMSDp sdacp vdd vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of the base switch

* negative side, base R
XRbasen1 inn basen_1 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRbasen2 basen_1 basen_2 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRbasen3 basen_2 basen_3 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRbasen4 basen_3 sbasen vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMSBn sbasen vdd vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* R on g0
XRg0n1 inn g0n_1 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRg0n2 g0n_1 g0n_2 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRg0n3 g0n_2 g0n_3 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRg0n4 g0n_3 sg0n vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMS0n sg0n g0 vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* R/2 on g1
XRg1n1 inn g1n_1 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRg1n2 g1n_1 sg1n vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMS1na sg1n g1 vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1nb sg1n g1 vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* R/4 on g2
XRg2n1 inn sg2n vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMS2na sg2n g2 vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2nb sg2n g2 vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2nc sg2n g2 vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2nd sg2n g2 vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC resistor
XRdacn1 dacn dacn_1 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRdacn2 dacn_1 dacn_2 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRdacn3 dacn_2 dacn_3 vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XRdacn4 dacn_3 sdacn vss rppd w=1e-6 l=233.2e-6 b=0 m=1
XMSDn sdacn vdd vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends rbank
