* ---------------------------------------------------------------------------
* cmfb.cir  output common-mode sense and level shifters
* ---------------------------------------------------------------------------
.cell cmfb outp outn vcm vbn cmfbn cmfbp vdd vss

* Averaging
* Each 5 MOhm resistor is fifty segments on the substrate, interleaved with
* its twin in the layout. The segments' capacitance to the substrate slows
* a common-mode step on its way to cm, which Ca bypasses.
R1_1   outp  a1    vss rhigh w=0.5u l=34u ; 5 MOhm in fifty segments; larger takes more than a dB off the gain
R1_2   a1    a2    vss rhigh w=0.5u l=34u ; segment
R1_3   a2    a3    vss rhigh w=0.5u l=34u
R1_4   a3    a4    vss rhigh w=0.5u l=34u
R1_5   a4    a5    vss rhigh w=0.5u l=34u
R1_6   a5    a6    vss rhigh w=0.5u l=34u
R1_7   a6    a7    vss rhigh w=0.5u l=34u
R1_8   a7    a8    vss rhigh w=0.5u l=34u
R1_9   a8    a9    vss rhigh w=0.5u l=34u
R1_10  a9    a10   vss rhigh w=0.5u l=34u
R1_11  a10   a11   vss rhigh w=0.5u l=34u
R1_12  a11   a12   vss rhigh w=0.5u l=34u
R1_13  a12   a13   vss rhigh w=0.5u l=34u
R1_14  a13   a14   vss rhigh w=0.5u l=34u
R1_15  a14   a15   vss rhigh w=0.5u l=34u
R1_16  a15   a16   vss rhigh w=0.5u l=34u
R1_17  a16   a17   vss rhigh w=0.5u l=34u
R1_18  a17   a18   vss rhigh w=0.5u l=34u
R1_19  a18   a19   vss rhigh w=0.5u l=34u
R1_20  a19   a20   vss rhigh w=0.5u l=34u
R1_21  a20   a21   vss rhigh w=0.5u l=34u
R1_22  a21   a22   vss rhigh w=0.5u l=34u
R1_23  a22   a23   vss rhigh w=0.5u l=34u
R1_24  a23   a24   vss rhigh w=0.5u l=34u
R1_25  a24   a25   vss rhigh w=0.5u l=34u
R1_26  a25   a26   vss rhigh w=0.5u l=34u
R1_27  a26   a27   vss rhigh w=0.5u l=34u
R1_28  a27   a28   vss rhigh w=0.5u l=34u
R1_29  a28   a29   vss rhigh w=0.5u l=34u
R1_30  a29   a30   vss rhigh w=0.5u l=34u
R1_31  a30   a31   vss rhigh w=0.5u l=34u
R1_32  a31   a32   vss rhigh w=0.5u l=34u
R1_33  a32   a33   vss rhigh w=0.5u l=34u
R1_34  a33   a34   vss rhigh w=0.5u l=34u
R1_35  a34   a35   vss rhigh w=0.5u l=34u
R1_36  a35   a36   vss rhigh w=0.5u l=34u
R1_37  a36   a37   vss rhigh w=0.5u l=34u
R1_38  a37   a38   vss rhigh w=0.5u l=34u
R1_39  a38   a39   vss rhigh w=0.5u l=34u
R1_40  a39   a40   vss rhigh w=0.5u l=34u
R1_41  a40   a41   vss rhigh w=0.5u l=34u
R1_42  a41   a42   vss rhigh w=0.5u l=34u
R1_43  a42   a43   vss rhigh w=0.5u l=34u
R1_44  a43   a44   vss rhigh w=0.5u l=34u
R1_45  a44   a45   vss rhigh w=0.5u l=34u
R1_46  a45   a46   vss rhigh w=0.5u l=34u
R1_47  a46   a47   vss rhigh w=0.5u l=34u
R1_48  a47   a48   vss rhigh w=0.5u l=34u
R1_49  a48   a49   vss rhigh w=0.5u l=34u
R1_50  a49   cm    vss rhigh w=0.5u l=34u
R2_1   outn  b1    vss rhigh w=0.5u l=34u ; twin of R1
R2_2   b1    b2    vss rhigh w=0.5u l=34u ; segment
R2_3   b2    b3    vss rhigh w=0.5u l=34u
R2_4   b3    b4    vss rhigh w=0.5u l=34u
R2_5   b4    b5    vss rhigh w=0.5u l=34u
R2_6   b5    b6    vss rhigh w=0.5u l=34u
R2_7   b6    b7    vss rhigh w=0.5u l=34u
R2_8   b7    b8    vss rhigh w=0.5u l=34u
R2_9   b8    b9    vss rhigh w=0.5u l=34u
R2_10  b9    b10   vss rhigh w=0.5u l=34u
R2_11  b10   b11   vss rhigh w=0.5u l=34u
R2_12  b11   b12   vss rhigh w=0.5u l=34u
R2_13  b12   b13   vss rhigh w=0.5u l=34u
R2_14  b13   b14   vss rhigh w=0.5u l=34u
R2_15  b14   b15   vss rhigh w=0.5u l=34u
R2_16  b15   b16   vss rhigh w=0.5u l=34u
R2_17  b16   b17   vss rhigh w=0.5u l=34u
R2_18  b17   b18   vss rhigh w=0.5u l=34u
R2_19  b18   b19   vss rhigh w=0.5u l=34u
R2_20  b19   b20   vss rhigh w=0.5u l=34u
R2_21  b20   b21   vss rhigh w=0.5u l=34u
R2_22  b21   b22   vss rhigh w=0.5u l=34u
R2_23  b22   b23   vss rhigh w=0.5u l=34u
R2_24  b23   b24   vss rhigh w=0.5u l=34u
R2_25  b24   b25   vss rhigh w=0.5u l=34u
R2_26  b25   b26   vss rhigh w=0.5u l=34u
R2_27  b26   b27   vss rhigh w=0.5u l=34u
R2_28  b27   b28   vss rhigh w=0.5u l=34u
R2_29  b28   b29   vss rhigh w=0.5u l=34u
R2_30  b29   b30   vss rhigh w=0.5u l=34u
R2_31  b30   b31   vss rhigh w=0.5u l=34u
R2_32  b31   b32   vss rhigh w=0.5u l=34u
R2_33  b32   b33   vss rhigh w=0.5u l=34u
R2_34  b33   b34   vss rhigh w=0.5u l=34u
R2_35  b34   b35   vss rhigh w=0.5u l=34u
R2_36  b35   b36   vss rhigh w=0.5u l=34u
R2_37  b36   b37   vss rhigh w=0.5u l=34u
R2_38  b37   b38   vss rhigh w=0.5u l=34u
R2_39  b38   b39   vss rhigh w=0.5u l=34u
R2_40  b39   b40   vss rhigh w=0.5u l=34u
R2_41  b40   b41   vss rhigh w=0.5u l=34u
R2_42  b41   b42   vss rhigh w=0.5u l=34u
R2_43  b42   b43   vss rhigh w=0.5u l=34u
R2_44  b43   b44   vss rhigh w=0.5u l=34u
R2_45  b44   b45   vss rhigh w=0.5u l=34u
R2_46  b45   b46   vss rhigh w=0.5u l=34u
R2_47  b46   b47   vss rhigh w=0.5u l=34u
R2_48  b47   b48   vss rhigh w=0.5u l=34u
R2_49  b48   b49   vss rhigh w=0.5u l=34u
R2_50  b49   cm    vss rhigh w=0.5u l=34u
C1   cm   outp  cap_cmim w=5.8u l=5.8u                     ; Ca, 50 fF; a larger Ca makes cm lag the outputs behind 2.5 MOhm during a rail ramp
C2   cm   outn  cap_cmim w=5.8u l=5.8u                       ; twin of C1

* Up shifter, cmfbp rises with the output common mode
M2   su   vbn   vss  vss  sg13_lv_nmos w=16u l=1u ng=4     ; 12 uA tail at tt; 1 um against the reference diode's 0.3 um gains current at slow and cold corners, which holds the gm of M2a of the amplifier within 7 percent over the corners
M3   xu   cm    su   vss  sg13_lv_nmos w=4u l=1u           ; sense input, moderate inversion for a moderate loop gain
M4   cmfbp vcm  su   vss  sg13_lv_nmos w=4u l=1u           ; reference input
M5   xu   xu    vdd  vdd  sg13_lv_pmos w=12u l=0.8u ng=4   ; load, twin of M6 so that both drains sit alike
M6   cmfbp cmfbp vdd vdd  sg13_lv_pmos w=12u l=0.8u ng=4   ; cmfbp diode, 3 um fingers and 0.8 um as M4 and M8 of the amplifier

* Down shifter, cmfbn rises with the output common mode
M7   sd   vbn   vss  vss  sg13_lv_nmos w=8u l=1u ng=2      ; 7 uA tail, long as M2
M8   xd   cm    sd   vss  sg13_lv_nmos w=12u l=1u          ; sense input
M9   yd   vcm   sd   vss  sg13_lv_nmos w=12u l=1u          ; reference input
M10  xd   xd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u         ; load
M11  yd   yd    vdd  vdd  sg13_lv_pmos w=4u l=0.5u         ; load, twin of M10
M12  cmfbn xd   vdd  vdd  sg13_lv_pmos w=3u l=0.5u         ; mirror, 0.75 of M10, centres the output common mode over the corners
M13  cmfbn cmfbn vss vss  sg13_lv_nmos w=8u l=0.5u ng=4    ; cmfbn diode, 2 um fingers as M1 and M5 of the amplifier
