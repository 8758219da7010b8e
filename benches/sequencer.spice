* The sequencer and the input as the frame and startup benches drive the cell (hand-written):
* quota_seq's RTL inside the frame harness (tb/quota_frame.sv, built by `make frame-harness`)
* run by ngspice's d_cosim in Icarus, its outputs at vddl levels as a core cell gives them into
* its wire, and the harness's seeded codes as the input current.
* The deck gives the parameters vddl and release (the instant the reset is let go) and the
* node vddl, the sequencer's supply.

* MASTER CLOCK AND RESET
* 16 MHz from a pulse source through an adc bridge, not from d_osc, which places its edges
* by the analog time steps (they wandered by 0.6 ns). Reset is high from t = 0: quota_seq's
* reset is synchronous, so its outputs are low from the first master edge at 15.6 ns.
Vclk clks 0 PULSE(0 1 15.625n 0.1n 0.1n 31.15n 62.5n)
Vrst rsts 0 PWL(0 1 {release} 1 {release+1n} 0)
Aclk [clks rsts] [clk rst] deck_input
.model deck_input adc_bridge in_low=0.5 in_high=0.5

* SEQUENCER
* The master clock and reset enter the harness as one vector, its outputs leave as another;
* the first node of each is the vector's top bit. Outputs are given 40 ns after the master
* edge, twice the largest time step. d_cosim cannot take back what Icarus has run: with the
* default 1 ns, ngspice cut back steps that had passed the output's instant and Icarus then
* saw time run backwards (doc/design-notes.md 36).
Aseq [clk rst] [seq_phi1 seq_phi2 seq_dump seq_done c3 c2 c1 c0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/frame/quota_frame.vvp"] delay=40n

* OUTPUT CELLS
* Each output at vddl levels as on the other benches: 0.2 ns ramps through 10 kohm into 50 fF
* at the pin (0.5 ns), a weak core-cell output into its wire and the level shifter's input
* (doc/design-notes.md 36, 38). A bridge driving the pin directly stopped runs at its edges
* ('timestep too small').
.model core_output dac_bridge out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n
Aphase [seq_phi1 seq_phi2 seq_dump seq_done] [r1 r2 rd done] core_output
Rr1 r1 phi1 10k
Rr2 r2 phi2 10k
Rrd rd dump 10k
Cr1 phi1 0 50f
Cr2 phi2 0 50f
Crd dump 0 50f

* INPUT
* The code (x in steps of 0.25 uA) as a voltage in uA on xua; every bit ramps over the same
* 5 ns, so x does too. +x/2 into inp and -x/2 into inn, from sources with 1 Gohm and 100 fF
* beside them, as on the other benches.
.model code_output dac_bridge out_low=0 out_high=1 t_rise=5n t_fall=5n
Acode [c3 c2 c1 c0] [b3 b2 b1 b0] code_output
Bx xua 0 V=0.25*(v(b0)+2*v(b1)+4*v(b2)-8*v(b3))
Binp 0 inp I=0.5u*v(xua)
Binn 0 inn I=-0.5u*v(xua)
Rsp inp 0 1G
Rsn inn 0 1G
Csp inp 0 100f
Csn inn 0 100f
