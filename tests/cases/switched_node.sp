RC node toggled between two held nodes by ideal switches

.param f_lo=2g r_node=1k c_node=0.5p

* HELD NODES
Vp held_p 0 0.1
Vn held_n 0 -0.1

* SWITCHES
* Complementary gates with 5 ps edges, each switch 20 ohm when closed.
Vg_p gate_p 0 pulse(0 1 0 5p 5p {0.5/f_lo-5p} {1/f_lo})
Vg_n gate_n 0 pulse(1 0 0 5p 5p {0.5/f_lo-5p} {1/f_lo})
Sp held_p node gate_p 0 switch
Sn held_n node gate_n 0 switch
.model switch sw vt=0.5 vh=0 ron=20 roff=1e9

* NODE
Rnode node 0 {r_node}
Cnode node 0 {c_node}

.control
foreach lo 2g 0.5g
  alterparam f_lo=$lo
  reset
  tran 0.5p 20n 10n
  meas tran i_p avg i(vp) from=10n to=20n
  meas tran i_n avg i(vn) from=10n to=20n
  echo "held_current $lo $&i_p $&i_n"
end
.endc
.end
