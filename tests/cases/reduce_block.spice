* a small extracted block for tests/test_reduce.py (written for the test, in the form of
* Magic's netlists: one line a unit finger, drain and source in either order)
.subckt blk vdd vss a b g
X0 a g vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=0.5p pd=3.5u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=75.5p ps=428u w=2u l=1u pre_layout=0
X3 b g vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X4 a b a vss sg13_hv_nmos ad=0.102p pd=1.28u as=12.3345p ps=104.55u w=0.3u l=0.45u pre_layout=0
X5 a g vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=1u pre_layout=0
C0 a vss 1.5f
C1 a b 0.2f
.ends blk
