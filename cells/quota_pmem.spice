* quota_pmem: stage A, upper memory (hand-written). Sits in a top core branch.
* Mirror image of quota_nmem: reader XR a high-swing PMOS diode (gate r = its
* cascode's drain), switch in phi2 (PMOS, driven by p2b), copy XC holding through
* phi1 and sourcing the held current into o (stage B's NMOS memory, quota_nout).
.subckt quota_pmem vdd r o p2 p2b vbpc
* reader and copy: P unit W10 L5 (PMOS k' is about 4x lower than NMOS; A_VT
* 4.5 mV um, WL 50 um2) at I_Q = 5/3 uA, about 0.15 V overdrive
XR q r vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XC c h vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
* cascodes W10 L2 on vbpc: about 0.45 V source-drain voltage on XR and XC at I_Q
XRC r vbpc q vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
XCC o vbpc c vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
* switch (on while p2b is low) and its dummy, W 0.32 against 0.6 (see quota_nmem),
* driven by p2, which falls one inverter after p2b has turned the switch off
XS r p2b h vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSD h p2 h vdd sg13_hv_pmos w=0.32u l=0.45u as=0.128p ad=0.128p ps=1.44u pd=1.44u
XCH h vdd cparasitic c=3f
.ends quota_pmem
