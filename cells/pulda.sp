* pulda macro: amplifier and power-up sequencer

.subckt pulda in out vcc vdd_core vdd_seq gnd clk rst_n en ready

xamp in out vcc vdd_core gnd bias_en start cascode clamp amp

* clock gate, open while en is high or the sequence is still running
xgate gate en busy vdd_seq gnd sg13g2_or2_1
xicg gclk clk gate vdd_seq gnd sg13g2_lgcp_1

* sequencer logic, compiled from rtl/seq.sv
ain [gclk rst_n en] [d_clk d_rst_n d_en] seq_in
aseq [d_clk d_rst_n d_en] [d_bias_en d_start d_cascode d_clamp d_ready d_busy] null seq_logic
aout [~d_bias_en ~d_start ~d_cascode ~d_clamp ~d_ready ~d_busy] [bias_en_n start_n cascode_n clamp_n ready_n busy_n] seq_out
.model seq_in adc_bridge in_low={0.5*vdd_core} in_high={0.5*vdd_core} rise_delay=1p fall_delay=1p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq"]
.model seq_out dac_bridge out_low=0 out_high={vdd_core} t_rise=40p t_fall=40p

* The bridges only stand for the flip-flops' own output stages: every control reaches
* the analog blocks through a kit inverter on the sequencer's rail.
xibias bias_en bias_en_n vdd_seq gnd sg13g2_inv_1
xistart start start_n vdd_seq gnd sg13g2_inv_1
xicascode cascode cascode_n vdd_seq gnd sg13g2_inv_1
xiclamp clamp clamp_n vdd_seq gnd sg13g2_inv_1
xiready ready ready_n vdd_seq gnd sg13g2_inv_1
xibusy busy busy_n vdd_seq gnd sg13g2_inv_1

.ends pulda
