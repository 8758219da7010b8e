* quota_cmfb: common-mode current servo at the summing nodes (hand-written).
* Senses (sp + sn)/2 against vcm with a four-transistor NMOS pair (M1A/M1B on
* the summing nodes through sp/sn, M2A/M2B on vcm, one tail) and corrects with equal PMOS
* sources MCA/MCB into cp and cn against fixed NMOS sinks MKA/MKB. It acts on the
* summing nodes themselves, so it holds their common mode in every phase, the
* dump included (design review R7). A rise of the common mode takes current from
* the vcm half, so the diode MY and the correction sources give less: negative
* feedback.
* Its correction is common mode; only the mismatch of MCA/MCB and MKA/MKB reaches
* the differential signal, so those devices are long. The correction current I_c is
* I_Q/2: the loop's transconductance grows with it (the pair is near weak inversion),
* and at I_Q/4 the static common-mode error (an even-order common-mode current of the
* class-AB stages, about 100 nA at rest) left 17 to 36 mV of the 50 mV row
* cm_excursion (gain bench, tt; doc/design-notes.md, 13).
.subckt quota_cmfb vdd vss sp sn cp cn vcm vbp vbpc vbn vbnc
* tail: two N units' width in one source, cascoded (10/3 uA)
XT1 t1 vbn vss vss sg13_hv_nmos w=10u l=10u ng=8
XT2 t vbnc t1 vss sg13_hv_nmos w=10u l=3u as=4p ad=4p ps=20.8u pd=20.8u
* sense pair: W8 L2 each (5/6 uA each at balance, the current density of the W4 L2 pair
* at I_Q/4, so the same gm/I). Its transconductance sets the crossover (about 2.8 MHz,
* 57 degrees at tt: stability bench) below the pole of the mirror node y, and the DC loop
* gain (about 24 dB against 18 dB at I_Q/4)
XM1A x sp t vss sg13_hv_nmos w=8u l=2u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XM1B x sn t vss sg13_hv_nmos w=8u l=2u as=3.2p ad=3.2p ps=16.8u pd=16.8u
* reference side: the two sense devices' twin on vcm, written as one device of m=2
XM2 y vcm t vss sg13_hv_nmos w=8u l=2u m=2 as=3.2p ad=3.2p ps=16.8u pd=16.8u
* loads: PMOS diodes W20 L5 (two P units' width) as two W10 fingers; MY's 5/3 uA is
* mirrored 1:2 (W10 L5, one finger). The tail and the fixed sinks are drawn from the
* bias's N unit fingers (W1.25 L10: ng 8 and 2), so the sinks carry half a unit exactly
XMX x x vdd vdd sg13_hv_pmos w=20u l=5u ng=2
XMY y y vdd vdd sg13_hv_pmos w=20u l=5u ng=2
* correction sources into the summing nodes, cascoded (R1: far above 1 Gohm)
XMCA ca y vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XMCAC cp vbpc ca vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
XMCB cb y vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XMCBC cn vbpc cb vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
* fixed sinks, half an N unit (W2.5 L10: 5/6 uA), cascoded
XMKA ka vbn vss vss sg13_hv_nmos w=2.5u l=10u ng=2
XMKAC cp vbnc ka vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
XMKB kb vbn vss vss sg13_hv_nmos w=2.5u l=10u ng=2
XMKBC cn vbnc kb vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
.ends quota_cmfb
