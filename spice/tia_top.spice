* tia_top: analog front end with its wake-up sequencer
.subckt tia_top vdd vss in outp outn pd clk rst_n cnt3 cnt2 cnt1 cnt0 ready

xanalog vdd vss in outp outn bias_en stage_en fast tia_analog

* SEQUENCER
* Icarus takes a vector port most significant bit first, so clk lands on din[6] and ready on dout[0].
aseqin [clk rst_n pd cnt3 cnt2 cnt1 cnt0] [dclk drst_n dpd dcnt3 dcnt2 dcnt1 dcnt0] seq_in
aseq [dclk drst_n dpd dcnt3 dcnt2 dcnt1 dcnt0] [dbias_en dstage_en dfast dready] seq_logic
aseqout [dbias_en dstage_en dfast dready] [bias_en stage_en fast ready] seq_out

* Every XSPICE delay is set here because bridges and d_cosim default to 1 ns.
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tia_seq_cosim.vvp"] delay=10p
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

.ends tia_top
