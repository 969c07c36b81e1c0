.subckt sum_network cg_p cg_n cs_p cs_n out_p out_n vss

* Each 2.0 kohm resistor is two 1 kohm units in series, so that the four can share a centroid.
* The units are wide for matching against the 10 kohm load.

* CG PATH
Xr_cg_p1 cg_p mid_cg_p vss rppd w=2u l=7.47u
Xr_cg_p2 mid_cg_p out_p vss rppd w=2u l=7.47u
Xr_cg_n1 cg_n mid_cg_n vss rppd w=2u l=7.47u
Xr_cg_n2 mid_cg_n out_n vss rppd w=2u l=7.47u

* CS PATH, CROSSED
Xr_cs_p1 cs_p mid_cs_p vss rppd w=2u l=7.47u
Xr_cs_p2 mid_cs_p out_n vss rppd w=2u l=7.47u
Xr_cs_n1 cs_n mid_cs_n vss rppd w=2u l=7.47u
Xr_cs_n2 mid_cs_n out_p vss rppd w=2u l=7.47u

.ends sum_network
