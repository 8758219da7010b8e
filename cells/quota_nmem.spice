* quota_nmem: stage A, lower memory, two equal memories that swap roles each clock
* (hand-written). Sits in a bottom core branch r and sinks the held current from o
* (stage B's PMOS memory, quota_pout).
* The reader is a high-swing diode (gate to its cascode's drain) in the core branch; the
* copy's gate is joined to the reader's gate in phi2 and holds through phi1. quota_clk's
* role drives, which change just after phi2 rises, choose which of A and B reads: in one
* clock A reads and B copies, in the next B reads and A copies (A reads while rna and roa
* are high; rna and rnb are never high together, roa and rob never low together). A
* reader-copy mismatch e then alternates in sign, so the loop gain over two clocks is
* (1 + e)(1 - e) = 1 - e^2 and stage A's mismatch offset cancels too.
.subckt quota_nmem vss r o p2 p2d rna rnb roa rob vbnc
* memories A and B: one N unit W5 L10 each (their mismatch now cancels, so no longer two
* in series, which left about 0.1 V less margin beyond Vdsat at 5 uA than one unit),
* drawn as two W2.5 fingers like their cascodes (ng)
XA qa ga vss vss sg13_hv_nmos w=5u l=10u ng=2 as=2p ad=2p ps=10.8u pd=10.8u
XB qb gb vss vss sg13_hv_nmos w=5u l=10u ng=2 as=2p ad=2p ps=10.8u pd=10.8u
* cascodes W5 L3 on vbnc
XAC da vbnc qa vss sg13_hv_nmos w=5u l=3u ng=2 as=2p ad=2p ps=10.8u pd=10.8u
XBC db vbnc qb vss sg13_hv_nmos w=5u l=3u ng=2 as=2p ad=2p ps=10.8u pd=10.8u
* role steering. To the core branch, make before break (roa, rob): W4 L0.45, about
* 1.3 kohm, so 5 uA costs the core pair under 10 mV of headroom. To o, break before make
* (rna, rnb): W2 L0.45, where stage B's memory has room to spare
XRA da roa r vss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XRB db rob r vss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XOA da rnb o vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XOB db rna o vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* diode switches: the reader's gate to its own cascode's drain (no DC current)
XDA ga roa da vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XDB gb rob db vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
* link in phi2 and a dummy on each gate, driven by p2d (one inverter after p2). The dummies
* take back the share of the link's charge that lands on the held gate. Drawn, their gate
* wiring also couples about 0.04 fF of p2d onto each hold node (and 0.015 fF each of p2 and
* of the role drive), which acts as more dummy and which the schematic cannot hold: W 0.28
* leaves the drawn block a copy error of 0.16 to 0.19 % (doc/design-notes.md, 29), and with
* quota_pmem's dummies it sets what stage A leaves in the whole cell (doc/design-notes.md,
* 40). Each 0.01 um of this dummy moves the drift of a held 8 uA by about 2 to 4 nA a clock
XL ga p2 gb vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSDA ga p2d ga vss sg13_hv_nmos w=0.28u l=0.45u as=0.112p ad=0.112p ps=1.36u pd=1.36u
XSDB gb p2d gb vss sg13_hv_nmos w=0.28u l=0.45u as=0.112p ad=0.112p ps=1.36u pd=1.36u
.ends quota_nmem
