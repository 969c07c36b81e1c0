Mixer node commutated by two ideal switches with seeded thermal noise

* The test writes switch_noise.inc beside this deck's run: values, transient and noise table.
.include switch_noise.inc

* LO
* Complementary gates with 5 ps edges, so the switches change over at the same instant.
Vg_p gate_p 0 pulse(0 1 0 5p 5p {0.5/f_lo-5p} {1/f_lo})
Vg_n gate_n 0 pulse(1 0 0 5p 5p {0.5/f_lo-5p} {1/f_lo})
.model switch sw vt=0.5 vh=0 ron={r_on} roff=1e12

* NODE AND SWITCHES
* The LNTA output is an ideal current source and adds nothing here. Each
* switch carries its noise in series, into a 0 V virtual ground, and the
* charge node integrates i_p - i_n.
.subckt switched_node gate_p gate_n noise_p noise_n charge
Cnode node 0 {c_node}
Sp node leg_p gate_p 0 switch
Ep leg_p ground_p noise_p 0 1
Vp ground_p 0 0
Sn node leg_n gate_n 0 switch
En leg_n ground_n noise_n 0 1
Vn ground_n 0 0
Fp 0 charge Vp 1
Fn charge 0 Vn 1
Cq charge 0 {c_charge}
.ends switched_node

* NOISE
Anoise %vd([noise_p_1 0 noise_n_1 0 noise_p_2 0 noise_n_2 0 noise_p_3 0 noise_n_3 0 noise_p_4 0 noise_n_4 0 noise_p_5 0 noise_n_5 0 noise_p_6 0 noise_n_6 0 noise_p_7 0 noise_n_7 0 noise_p_8 0 noise_n_8 0]) switch_noise

* COPIES
X1 gate_p gate_n noise_p_1 noise_n_1 charge_1 switched_node
X2 gate_p gate_n noise_p_2 noise_n_2 charge_2 switched_node
X3 gate_p gate_n noise_p_3 noise_n_3 charge_3 switched_node
X4 gate_p gate_n noise_p_4 noise_n_4 charge_4 switched_node
X5 gate_p gate_n noise_p_5 noise_n_5 charge_5 switched_node
X6 gate_p gate_n noise_p_6 noise_n_6 charge_6 switched_node
X7 gate_p gate_n noise_p_7 noise_n_7 charge_7 switched_node
X8 gate_p gate_n noise_p_8 noise_n_8 charge_8 switched_node

.options interp
.control
set wr_singlescale
set wr_vecnames
run
wrdata charges.dat v(charge_1) v(charge_2) v(charge_3) v(charge_4) v(charge_5) v(charge_6) v(charge_7) v(charge_8)
.endc
.end
