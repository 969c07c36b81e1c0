.subckt sum_network cg_p cg_n cs_p cs_n out_p out_n vss

* CG PATH
Xr_cg_p cg_p out_p vss rppd w=2u l=15.2u   ; 2.0 kohm, wide for matching against the 10 kohm load
Xr_cg_n cg_n out_n vss rppd w=2u l=15.2u

* CS PATH, CROSSED
Xr_cs_p cs_p out_n vss rppd w=2u l=15.2u
Xr_cs_n cs_n out_p vss rppd w=2u l=15.2u

.ends sum_network
