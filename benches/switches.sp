* switches: on-resistance of the network and hold switches
* ---------------------------------------------------------------------------
* switches.sp  on-resistance of the network and hold switches
* ---------------------------------------------------------------------------
* Every phase is held high at once, which no sequence does, so that each
* switch is on and both of its terminals sit at the swept level. R_on is
* taken from the gds of both halves of each gate at zero VDS.

* Supplies
vdd    vdd    0 {vdd}
vddpix vddpix 0 {vddpix}

* Swept level and column
vlevel level   0 {vcm}
vcol   col_src 0 1.6
rcol   col_src col 1k
rvcm   level vcm  100
rinp   level inp  10k
rinn   level inn  10k
routp  level outp 10k
routn  level outn 10k

* Phases, 1.2 V logic through its source impedance
vphase phase   0 {vdd}
vamp   amp_src 0 {vdd}
rss    phase   samp_sig     500
rsst   phase   samp_sig_top 500
rsr    phase   samp_rst     500
rsrt   phase   samp_rst_top 500
rclr   phase   ota_rst      500
ramp   amp_src amp          500
rtrk   phase   hold_track   500
rhclr  phase   hold_rst     500

xcr col vcm inp inn outp outn ota_rst samp_sig_top samp_sig samp_rst_top samp_rst amp vdd vddpix 0 cr_network
xsh outp outn hold_p hold_n hold_track hold_rst ota_rst vcm vdd vddpix 0 sample_hold

.control
let ron_max_kohm = 0
let ron_tau_ratio = 0
let ron_col_max_kohm = 0
let ron_col_tau_ratio = 0

* Only the gds of the switches is kept, as a vector over each sweep
save @n.xcr.xm3.nsg13_hv_nmos[gds] @n.xcr.xm4.nsg13_hv_pmos[gds] @n.xcr.xm5.nsg13_hv_nmos[gds] @n.xcr.xm6.nsg13_hv_pmos[gds]
save @n.xcr.xm7.nsg13_hv_nmos[gds] @n.xcr.xm8.nsg13_hv_pmos[gds] @n.xcr.xm9.nsg13_hv_nmos[gds] @n.xcr.xm10.nsg13_hv_pmos[gds]
save @n.xcr.xm11.nsg13_hv_nmos[gds] @n.xcr.xm12.nsg13_hv_pmos[gds] @n.xcr.xm13.nsg13_hv_nmos[gds] @n.xcr.xm14.nsg13_hv_pmos[gds]
save @n.xcr.xm15.nsg13_hv_nmos[gds] @n.xcr.xm16.nsg13_hv_pmos[gds] @n.xcr.xm17.nsg13_hv_nmos[gds] @n.xcr.xm18.nsg13_hv_pmos[gds]
save @n.xcr.xm19.nsg13_hv_nmos[gds] @n.xcr.xm20.nsg13_hv_pmos[gds] @n.xcr.xm21.nsg13_hv_nmos[gds] @n.xcr.xm22.nsg13_hv_pmos[gds]
save @n.xcr.xm24.nsg13_hv_nmos[gds] @n.xcr.xm25.nsg13_hv_pmos[gds] @n.xsh.xm1.nsg13_hv_nmos[gds] @n.xsh.xm2.nsg13_hv_pmos[gds]
save @n.xsh.xm3.nsg13_hv_nmos[gds] @n.xsh.xm4.nsg13_hv_pmos[gds] @n.xsh.xm5.nsg13_hv_nmos[gds] @n.xsh.xm6.nsg13_hv_pmos[gds]
save @n.xsh.xm7.nsg13_hv_nmos[gds] @n.xsh.xm8.nsg13_hv_pmos[gds] @n.xsh.xm9.nsg13_hv_nmos[gds] @n.xsh.xm10.nsg13_hv_pmos[gds]

* Three sweeps: near vcm with amp high, column side, near vcm with amp low
let run = 0
repeat 3
  if const.run = 0
    dc vlevel 0.3 0.8 0.01
    * NMOS and PMOS of each gate in turn, with the capacitor it switches and its phase
    set gates = ( xcr.xm9 xcr.xm10 xcr.xm11 xcr.xm12 xcr.xm13 xcr.xm14 xcr.xm15 xcr.xm16 xcr.xm17 xcr.xm18 xcr.xm19 xcr.xm20 xcr.xm24 xcr.xm25 xsh.xm1 xsh.xm2 xsh.xm3 xsh.xm4 xsh.xm5 xsh.xm6 xsh.xm7 xsh.xm8 xsh.xm9 xsh.xm10 )
    compose caps   values 0.5p 0.5p 0.5p 0.5p 0.25p 0.25p 90f  1p   1p   0.5p 1p  1p
    compose phases values 320n 220n 220n 220n 120n  120n  220n 200n 200n 20n  20n 20n
  end
  if const.run = 1
    alter vlevel dc = 0.55
    dc vcol 1.2 2.5 0.01
    set gates = ( xcr.xm3 xcr.xm4 xcr.xm5 xcr.xm6 xcr.xm7 xcr.xm8 )
    compose caps   values 0.5p 0.5p 0.5p
    compose phases values 340n 240n 220n
  end
  if const.run = 2
    alter vamp dc = 0
    dc vlevel 0.3 0.8 0.01
    * compose makes a scalar of a single value, so the one entry is repeated
    set gates = ( xcr.xm21 xcr.xm22 )
    compose caps   values 90f  90f
    compose phases values 780n 780n
  end
  let index = 0
  let half = 0
  foreach gate $gates
    if half = 0
      let gds_n = @n.{$gate}.nsg13_hv_nmos[gds]
      set nmos = $gate
      let half = 1
    else
      let ron = vecmax(1 / (gds_n + @n.{$gate}.nsg13_hv_pmos[gds]))
      let ratio = ron * caps[index] / (phases[index] / 10)
      echo "switch $nmos: R_on $&ron Ohm, R_on C over a tenth of its phase $&ratio"
      if const.run ne 1
        if ron / 1000 > const.ron_max_kohm
          let const.ron_max_kohm = ron / 1000
        end
        if ratio > const.ron_tau_ratio
          let const.ron_tau_ratio = ratio
        end
      else
        if ron / 1000 > const.ron_col_max_kohm
          let const.ron_col_max_kohm = ron / 1000
        end
        if ratio > const.ron_col_tau_ratio
          let const.ron_col_tau_ratio = ratio
        end
      end
      let index = index + 1
      let half = 0
    end
  end
  let const.run = const.run + 1
end

setplot const
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_tau_ratio = $&ron_tau_ratio"
echo "ron_col_max_kohm = $&ron_col_max_kohm"
echo "ron_col_tau_ratio = $&ron_col_tau_ratio"
.endc
.end
