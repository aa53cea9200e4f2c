* noise: capacitance of each CS top plate as its switch opens
* ---------------------------------------------------------------------------
* top_plates.sp  top-plate capacitance with the bottom plate on the column
* ---------------------------------------------------------------------------

.include $ROOT/spice/channel.spice
.include $ROOT/benches/lib/column_line.spice
.include $ROOT/benches/lib/noise_channel.spice
.param on_ota_rst=1 on_samp_sig_top=0 on_samp_sig=1 on_samp_rst_top=0 on_samp_rst=1
+      on_amp=0 on_hold_track=0 on_hold_rst=0
.option sparse
.csparam hertz={1e6}

vcolumn    col      0  {vddpix-1.3}
vdrive_p   xdut.xnetwork.top_p  0  dc {vcm} ac 0
vdrive_n   xdut.xnetwork.top_n  0  dc {vcm} ac 0
lhold_hp   hold_p   vcm  1e15
lhold_hn   hold_n   vcm  1e15

.control
set num_threads=1
alter vvcm acmag = 0
foreach side p n
  alter vdrive_$side acmag = 1
  ac lin 1 $&hertz $&hertz
  let top_{$side} = -imag(i(vdrive_$side)) / (2 * pi * $&hertz)
  let top_loss_{$side} = abs(real(i(vdrive_$side))) / abs(imag(i(vdrive_$side)))
  print top_{$side} top_loss_{$side}
  alter vdrive_$side acmag = 0
end
.endc
.end
