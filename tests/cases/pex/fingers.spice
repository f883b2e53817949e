* Three fingers of one PMOS, the middle one drawn the other way round, a
* shorted dummy, a lone NMOS, a leak device given a node's whole diffusion,
* and a capacitor. Written for tests/test_pex.py.
.subckt cell a b c vdd vss
X0 a b c vdd sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X1 c b a vdd sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=2u pre_layout=0
X2 a b c vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=7.48p pd=44.68u as=4.18p ps=22.38u w=22u l=8.4u pre_layout=0
X4 a c vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 vss b vss b sg13_lv_pmos ad=1.9p pd=10.38u as=0.81662n ps=6.49022m w=10u l=0.13u pre_layout=0
C0 a vss 2.5f
.ends
