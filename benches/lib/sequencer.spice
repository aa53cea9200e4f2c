* ---------------------------------------------------------------------------
* sequencer.spice  sequencer in d_cosim with kit cell drivers
* ---------------------------------------------------------------------------
* The vvp image comes from make rtl. The kit cells are supplied by signoff.

.subckt sequencer_io clk rst_n row_start
+ ota_rst samp_sig_top samp_sig pix_rst samp_rst_top samp_rst
+ row_next hold_rst amp hold_track vdd vss

* Input receivers
xin_clk   clk_buf   clk       vdd vss sg13g2_buf_1
xin_rst   rst_n_buf rst_n     vdd vss sg13g2_buf_1
xin_row   row_buf   row_start vdd vss sg13g2_buf_1

aadc [clk_buf rst_n_buf row_buf] [clk_d rst_n_d row_start_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Logic
aseq [clk_d rst_n_d row_start_d]
+ [ota_rst_d samp_sig_top_d samp_sig_d pix_rst_d samp_rst_top_d samp_rst_d
+  row_next_d hold_rst_d amp_d hold_track_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer"] delay=10p

* Output drivers
adac [ota_rst_d samp_sig_top_d samp_sig_d pix_rst_d samp_rst_top_d samp_rst_d
+     row_next_d hold_rst_d amp_d hold_track_d]
+    [ota_rst_a samp_sig_top_a samp_sig_a pix_rst_a samp_rst_top_a samp_rst_a
+     row_next_a hold_rst_a amp_a hold_track_a] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

xout_ota_rst      ota_rst      ota_rst_a      vdd vss sg13g2_buf_2
xout_samp_sig_top samp_sig_top samp_sig_top_a vdd vss sg13g2_buf_2
xout_samp_sig     samp_sig     samp_sig_a     vdd vss sg13g2_buf_2
xout_pix_rst      pix_rst      pix_rst_a      vdd vss sg13g2_buf_2
xout_samp_rst_top samp_rst_top samp_rst_top_a vdd vss sg13g2_buf_2
xout_samp_rst     samp_rst     samp_rst_a     vdd vss sg13g2_buf_2
xout_row_next     row_next     row_next_a     vdd vss sg13g2_buf_2
xout_hold_rst     hold_rst     hold_rst_a     vdd vss sg13g2_buf_2
xout_amp          amp          amp_a          vdd vss sg13g2_buf_2
xout_hold_track   hold_track   hold_track_a   vdd vss sg13g2_buf_2

.ends sequencer_io
