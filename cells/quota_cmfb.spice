* quota_cmfb: common-mode current servo at the summing nodes (hand-written).
* Senses (sp + sn)/2 against vcm with a four-transistor NMOS pair (M1A/M1B on
* the summing nodes through sp/sn, M2A/M2B on vcm, one tail) and corrects with equal PMOS
* sources MCA/MCB into cp and cn against fixed NMOS sinks MKA/MKB. It acts on the
* summing nodes themselves, so it holds their common mode in every phase, the
* dump included (design review R7). A rise of the common mode takes current from
* the vcm half, so the diode MY and the correction sources give less: negative
* feedback.
* Its correction is common mode; only the mismatch of MCA/MCB and MKA/MKB reaches
* the differential signal, so I_c is kept at I_Q/4 and those devices long.
.subckt quota_cmfb vdd vss sp sn cp cn vcm vbp vbpc vbn vbnc
* tail: one N unit source, cascoded (5/3 uA)
XT1 t1 vbn vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XT2 t vbnc t1 vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
* sense pair: W4 L2 each (5/12 uA each at balance). Its transconductance sets the
* crossover (about 1.5 MHz, 75 to 78 degrees: stability bench) below the pole of the
* mirror node y (three PMOS gates), and the DC loop gain (about 18 dB), which holds the
* summing nodes' common mode within about 25 mV of vcm (startup bench, tt)
XM1A x sp t vss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM1B x sn t vss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2A y vcm t vss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2B y vcm t vss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u
* loads: PMOS diodes W10 L5 (the P unit); MY's 5/6 uA is mirrored 1:2 (W5 L5)
XMX x x vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XMY y y vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
* correction sources into the summing nodes, cascoded (R1: far above 1 Gohm)
XMCA ca y vdd vdd sg13_hv_pmos w=5u l=5u as=2p ad=2p ps=10.8u pd=10.8u
XMCAC cp vbpc ca vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
XMCB cb y vdd vdd sg13_hv_pmos w=5u l=5u as=2p ad=2p ps=10.8u pd=10.8u
XMCBC cn vbpc cb vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
* fixed sinks, a quarter N unit (W1.25 L10: 5/12 uA), cascoded
XMKA ka vbn vss vss sg13_hv_nmos w=1.25u l=10u as=0.5p ad=0.5p ps=3.3u pd=3.3u
XMKAC cp vbnc ka vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
XMKB kb vbn vss vss sg13_hv_nmos w=1.25u l=10u as=0.5p ad=0.5p ps=3.3u pd=3.3u
XMKBC cn vbnc kb vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
.ends quota_cmfb
