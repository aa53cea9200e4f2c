* sequencer_cosim.sp  sequencer in d_cosim over two rows

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
.csparam half = {vdd/2}

vsupply vdd 0 {vdd}

* clock rises at 10 ns + k x 20 ns, row_start spans the edge at 230 ns
vclock    clock_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
vreset    reset_src 0 pwl(0 0 103n 0 103.2n {vdd})
vrowstart row_src   0 pulse(0 {vdd} 215n 200p 200p 19.8n 1u)
rclock    clock_src clk       100
rreset    reset_src rst_n     1k
rrowstart row_src   row_start 1k

* ---------------------------------------------------------------------------
* Sequencer and its loads
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/sequencer.spice
xseq clk rst_n row_start
+ ota_rst samp_sig_top samp_sig pix_rst samp_rst_top samp_rst
+ row_next hold_rst amp hold_track vdd 0 sequencer_io

xload_ota_rst      n_ota_rst      ota_rst      vdd 0 sg13g2_inv_1
xload_samp_sig_top n_samp_sig_top samp_sig_top vdd 0 sg13g2_inv_1
xload_samp_sig     n_samp_sig     samp_sig     vdd 0 sg13g2_inv_1
xload_pix_rst      n_pix_rst      pix_rst      vdd 0 sg13g2_inv_1
xload_samp_rst_top n_samp_rst_top samp_rst_top vdd 0 sg13g2_inv_1
xload_samp_rst     n_samp_rst     samp_rst     vdd 0 sg13g2_inv_1
xload_row_next     n_row_next     row_next     vdd 0 sg13g2_inv_1
xload_hold_rst     n_hold_rst     hold_rst     vdd 0 sg13g2_inv_1
xload_amp          n_amp          amp          vdd 0 sg13g2_inv_1
xload_hold_track   n_hold_track   hold_track   vdd 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Run and edges
* ---------------------------------------------------------------------------
.control
save clk row_start ota_rst pix_rst amp hold_track
tran 0.5n 1.95u

meas tran t_edge      when v(clk)=$&half rise=1 td=225n
meas tran t_ota_fall  when v(ota_rst)=$&half fall=1
meas tran t_amp       when v(amp)=$&half rise=1
meas tran t_amp_next  when v(amp)=$&half rise=2
meas tran t_hold_fall when v(hold_track)=$&half fall=1
meas tran t_pix_rise  when v(pix_rst)=$&half rise=1
meas tran t_pix_fall  when v(pix_rst)=$&half fall=1

let amp_rise_ns   = (t_amp - t_edge) * 1e9
let hold_open_ns  = (t_hold_fall - t_amp) * 1e9
let amp_gap_ns    = (t_amp - t_ota_fall) * 1e9
let pix_rst_ns    = (t_pix_fall - t_pix_rise) * 1e9
let row_period_ns = (t_amp_next - t_amp) * 1e9
print amp_rise_ns hold_open_ns amp_gap_ns pix_rst_ns row_period_ns
.endc
.end
