* tia_top: analog front end with its wake-up sequencer
.subckt tia_top vdd vss vddd in outp outn pd clk rst_n cnt3 cnt2 cnt1 cnt0 ready

xanalog vdd vss in outp outn bias_en stage_en fast tia_analog

* SEQUENCER
* Icarus takes a vector port most significant bit first, so clk lands on din[6] and ready on dout[0].
aseqin [clk rst_n pd cnt3 cnt2 cnt1 cnt0] [dclk drst_n dpd dcnt3 dcnt2 dcnt1 dcnt0] seq_in
aseq [dclk drst_n dpd dcnt3 dcnt2 dcnt1 dcnt0] [dbias_en dstage_en dfast dready] seq_logic
aseqout [dbias_en dstage_en dfast dready] [bias_en_bridge stage_en_bridge fast_bridge ready] seq_out

* Every XSPICE delay is set here because bridges and d_cosim default to 1 ns.
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tia_seq_cosim.vvp"] delay=10p
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* ENABLE BUFFERS
* The kit's cells on vddd, so that their current stays out of the analog supply. Each keeps its
* 10-90% edge within 200 ps at ss_hot into its gates and 10 fF of wire (wake bench, ss_hot).
* bias_en: 9.9 um of gate in tia_bias and 0.8 um on ren in tia_front, 54 ps. buf_8, chosen when
* stage_en still coupled into ren in the drawn core and a weaker driver let it rise above vddd.
xdrive_bias_en bias_en bias_en_bridge vddd vss sg13g2_buf_8
* stage_en: 2.8 um on en in tia_front, 79 ps
xdrive_stage_en stage_en stage_en_bridge vddd vss sg13g2_buf_4
* fast: the boost switches and their inverter in tia_bias and the filter switch and its inverter
* in tia_gain, 23 um, 127 ps. buf_8 is faster but its output jumps 62 mV above vddd at ss_cold
* just before it falls.
xdrive_fast fast fast_bridge vddd vss sg13g2_buf_4

* ROUTING TO THE ENABLES
* estimated wire loads, about 100 um at 0.1 fF/um
xwire_bias_en bias_en vss cparasitic C=10f
xwire_stage_en stage_en vss cparasitic C=10f
xwire_fast fast vss cparasitic C=10f

.ends tia_top
