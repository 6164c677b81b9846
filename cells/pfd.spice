.subckt pfd REF_CK FB_CK UP UPB DN DNB VDD VSS
* flip-flops
Xtie high VDD VSS sg13g2_tiehi ; d input of both flip-flops
Xffup upq upqb REF_CK high rstb VDD VSS sg13g2_dfrbp_1 ; kit flip-flop, set by the reference edge
Xffdn dnq dnqb FB_CK high rstb VDD VSS sg13g2_dfrbp_1 ; kit flip-flop, set by the feedback edge

* reset
Xrst rst upq dnq VDD VSS sg13g2_nand2_1 ; both set starts the reset
Xdly rstb rst VDD VSS sg13g2_dlygate4sd2_1 ; about 210 ps at tt, long-channel stages keep it over 150 ps

* up outputs
* q_n switches one inverter ahead of q, so it carries a dummy load and a weak
* cross-coupled pair pulls the two output crossings together
Xupd upload upqb VDD VSS sg13g2_inv_1 ; dummy load, trims the lead of q_n
Xupo UP upqb VDD VSS sg13g2_inv_4 ; drives the pump's gating stage
Xupbo UPB upq VDD VSS sg13g2_inv_4 ; same as UP
Xupk1 UP UPB VDD VSS sg13g2_inv_1 ; crossing aligner
Xupk2 UPB UP VDD VSS sg13g2_inv_1 ; crossing aligner

* down outputs
Xdnd dnload dnqb VDD VSS sg13g2_inv_1 ; dummy load, trims the lead of q_n
Xdno DN dnqb VDD VSS sg13g2_inv_4 ; drives the pump's gating stage
Xdnbo DNB dnq VDD VSS sg13g2_inv_4 ; same as DN
Xdnk1 DN DNB VDD VSS sg13g2_inv_1 ; crossing aligner
Xdnk2 DNB DN VDD VSS sg13g2_inv_1 ; crossing aligner
.ends pfd
