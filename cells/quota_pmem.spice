* quota_pmem: stage A, upper memory (hand-written). Mirror image of quota_nmem with PMOS
* devices and switches: sits in a top core branch r and sources the held current into o
* (stage B's NMOS memory, quota_nout). A PMOS switch conducts with its gate low: the
* switches to the core branch take rnb and rna (never both high, so never both off) and
* those to o take roa and rob (never both low, so never both on).
.subckt quota_pmem vdd r o p2 p2b rna rnb roa rob vbpc
* memories A and B: P unit W10 L5, the same gate area as quota_nmem's N unit; ng is the
* number of fingers each device is drawn as (layout/quota_pmem.tcl)
XA qa ga vdd vdd sg13_hv_pmos w=10u l=5u ng=2 as=4p ad=4p ps=20.8u pd=20.8u
XB qb gb vdd vdd sg13_hv_pmos w=10u l=5u ng=2 as=4p ad=4p ps=20.8u pd=20.8u
* cascodes W10 L2 on vbpc
XAC da vbpc qa vdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=4p ps=20.8u pd=20.8u
XBC db vbpc qb vdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=4p ps=20.8u pd=20.8u
* role steering: W8 to the core branch (about 3 kohm with the body effect at 1.7 V, so
* under 20 mV at 5 uA), W2 to o
XRA da rnb r vdd sg13_hv_pmos w=8u l=0.45u ng=4 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XRB db rna r vdd sg13_hv_pmos w=8u l=0.45u ng=4 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XOA da roa o vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XOB db rob o vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* diode switches
XDA ga rnb da vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XDB gb rna db vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
* link (on while p2b is low) and dummies driven by p2, which falls one inverter later.
* W 0.22 sets what stage A leaves in the whole cell once stage B's dummies take back their
* own switches' charge: the drawn block's copy error is -0.17 to -0.32 % at tt, ss_cold and
* ff_hot, where W 0.32 gave +0.57 to +0.88 %, which stage B's loss used to offset
* (doc/design-notes.md, 40)
XL ga p2b gb vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSDA ga p2 ga vdd sg13_hv_pmos w=0.22u l=0.45u as=0.088p ad=0.088p ps=1.24u pd=1.24u
XSDB gb p2 gb vdd sg13_hv_pmos w=0.22u l=0.45u as=0.088p ad=0.088p ps=1.24u pd=1.24u
.ends quota_pmem
