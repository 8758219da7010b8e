* quota_cell: one fully differential switched-current integrator (hand-written).
* y(n+1) = y(n) + x(n); with dump, y(n+1) = x(n). Bias nets are ports, so that
* cascaded cells can share one quota_bias.
* Side A (inp, outp) and side B (inn, outn) are equal:
*   core top branch  -> quota_pmem (stage A, upper) -> quota_nout (stage B, lower)
*   core bottom branch -> quota_nmem (stage A, lower) -> quota_pout (stage B, upper)
*   quota_nout and quota_pout feed back into the same side's summing node and
*   drive the same side's output: (I_Q + b) - (I_Q - a) = a + b, I_Q cancels.
* Wire loads: the kit's cparasitic, estimated from the planned floorplan
* (20 fF on long nets: summing nodes, outputs, clocks, bias; 10 fF between
* neighbouring blocks).
.subckt quota_cell vdd vss inp inn outp outn phi1 phi2 dump vbn vbnc vbp vbpc vcm
XCLK vdd vss phi1 phi2 dump p1 p1b sn snb sp spb sdn sdp p2 p2b p2d d db rna rnb roa rob quota_clk
XCORE vdd vss inp inn tac ba tb bb vbp vbpc vbn vbnc quota_core
* the core's top branch A on a 0 V source, so that benches read its current by a
* name that survives the core's extraction
VTA ta tac 0
XCMFB vdd vss inp inn inp inn vcm vbp vbpc vbn vbnc quota_cmfb
* side A
XPMA vdd ta ua p2 p2b rna rnb roa rob vbpc quota_pmem
XNMA vss ba la p2 p2d rna rnb roa rob vbnc quota_nmem
XNOA vss ua inp outp vcm p1 sn snb sdn d db vbnc quota_nout
XPOA vdd la inp outp vcm p1 p1b sp spb sdp d db vbpc quota_pout
* side B
XPMB vdd tb ub p2 p2b rna rnb roa rob vbpc quota_pmem
XNMB vss bb lb p2 p2d rna rnb roa rob vbnc quota_nmem
XNOB vss ub inn outn vcm p1 sn snb sdn d db vbnc quota_nout
XPOB vdd lb inn outn vcm p1 p1b sp spb sdp d db vbpc quota_pout
* estimated wire loads
XW1 inp vss cparasitic c=20f
XW2 inn vss cparasitic c=20f
XW3 outp vss cparasitic c=20f
XW4 outn vss cparasitic c=20f
XW5 ta vss cparasitic c=10f
XW6 ba vss cparasitic c=10f
XW7 tb vss cparasitic c=10f
XW8 bb vss cparasitic c=10f
XW9 ua vss cparasitic c=10f
XW10 la vss cparasitic c=10f
XW11 ub vss cparasitic c=10f
XW12 lb vss cparasitic c=10f
XW13 p1 vss cparasitic c=20f
XW14 p1b vss cparasitic c=20f
XW15 p2 vss cparasitic c=20f
XW16 p2b vss cparasitic c=20f
XW22 p2d vss cparasitic c=10f
XW20 sn vss cparasitic c=20f
XW21 snb vss cparasitic c=20f
XW23 sp vss cparasitic c=20f
XW24 spb vss cparasitic c=20f
XW25 sdn vss cparasitic c=10f
XW26 sdp vss cparasitic c=10f
XW27 rna vss cparasitic c=20f
XW28 rnb vss cparasitic c=20f
XW29 roa vss cparasitic c=20f
XW30 rob vss cparasitic c=20f
XW17 d vss cparasitic c=20f
XW18 db vss cparasitic c=20f
XW19 vcm vss cparasitic c=20f
.ends quota_cell
