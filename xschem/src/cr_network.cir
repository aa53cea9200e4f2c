* ---------------------------------------------------------------------------
* cr_network.cir  sampling and charge-redistribution network
* ---------------------------------------------------------------------------
.cell cr_network col vcm inp inn outp outn ota_rst samp_sig_top samp_sig samp_rst_top samp_rst amp vdd vddpix vss

* Gate drive
X1   samp_sig     sig_on     sig_off     vdd vddpix vss level_shifter   ; column-side switch of CS+
X2   samp_sig_top sig_top_on sig_top_off vdd vddpix vss level_shifter   ; OTA-side switch of CS+, same cell so that both edges keep the same delay
X3   samp_rst     rst_on     rst_off     vdd vddpix vss level_shifter   ; column-side switch of CS-
X4   samp_rst_top rst_top_on rst_top_off vdd vddpix vss level_shifter   ; OTA-side switch of CS-
X5   amp          amp_on     amp_off     vdd vddpix vss level_shifter   ; amplify switches, crowbar and COS to vcm
X6   ota_rst      clear_on   clear_off   vdd vddpix vss level_shifter   ; CF shorting switches
M1   amp_b amp vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; inverse of amp for the ground-switch logic
M2   amp_b amp vdd vdd sg13_lv_pmos w=1u l=0.13u                        ; PMOS twice the NMOS

* Column-side switches
M3   col   sig_on  bot_p vss    sg13_hv_nmos w=2u l=0.45u      ; conducts at the low end of the column range
M4   col   sig_off bot_p vddpix sg13_hv_pmos w=4u l=0.4u       ; carries the column from 1.2 V up, wider for the lower hole mobility
M5   col   rst_on  bot_n vss    sg13_hv_nmos w=2u l=0.45u      ; mirror of M3
M6   col   rst_off bot_n vddpix sg13_hv_pmos w=4u l=0.4u       ; mirror of M4
M7   bot_p amp_on  bot_n vss    sg13_hv_nmos w=4u l=0.45u      ; crowbar, twice the sampling switch because it sits inside the amplify loop
M8   bot_p amp_off bot_n vddpix sg13_hv_pmos w=8u l=0.4u       ; crowbar complement

* Top-plate switches to vcm
M9   vcm   sig_top_on  top_p vss    sg13_hv_nmos w=2u l=0.45u  ; about 1 kOhm near vcm, its charge injection is common to both sides
M10  vcm   sig_top_off top_p vddpix sg13_hv_pmos w=0.5u l=0.4u ; complement, nearly off near vcm with its body at vddpix
M11  vcm   rst_top_on  top_n vss    sg13_hv_nmos w=2u l=0.45u  ; mirror of M9
M12  vcm   rst_top_off top_n vddpix sg13_hv_pmos w=0.5u l=0.4u ; mirror of M10

* Amplify switches to the OTA inputs
M13  top_p amp_on  inp vss    sg13_hv_nmos w=2u l=0.45u        ; about 1.2 kOhm in series with CS keeps its pole above 250 MHz
M14  top_p amp_off inp vddpix sg13_hv_pmos w=0.5u l=0.4u       ; complement
M15  top_n amp_on  inn vss    sg13_hv_nmos w=2u l=0.45u        ; mirror of M13
M16  top_n amp_off inn vddpix sg13_hv_pmos w=0.5u l=0.4u       ; mirror of M14

* CF shorting switches
M17  inp clear_on  outn vss    sg13_hv_nmos w=2u l=0.45u       ; closes the OTA in unity gain during reset
M18  inp clear_off outn vddpix sg13_hv_pmos w=0.5u l=0.4u      ; complement
M19  inn clear_on  outp vss    sg13_hv_nmos w=2u l=0.45u       ; mirror of M17
M20  inn clear_off outp vddpix sg13_hv_pmos w=0.5u l=0.4u      ; mirror of M18

* Range shift, COS+ from vcm to ground and COS- from ground to vcm during amp
M21  vcm   amp_off cos_p vss    sg13_hv_nmos w=0.5u l=0.45u    ; COS is small, so 5 kOhm settles it in 0.5 ns and keeps the injection low
M22  vcm   amp_on  cos_p vddpix sg13_hv_pmos w=0.5u l=0.4u     ; as wide as the NMOS so that the two gate overlaps cancel
M23  cos_p ground_p vss  vss    sg13_lv_nmos w=2u l=0.13u      ; thin oxide is safe because the plate never rises above vcm
M24  vcm   amp_on  cos_n vss    sg13_hv_nmos w=0.5u l=0.45u    ; mirror of M21 with the phase inverted
M25  vcm   amp_off cos_n vddpix sg13_hv_pmos w=0.5u l=0.4u     ; mirror of M22
M26  cos_n ground_n vss  vss    sg13_lv_nmos w=2u l=0.13u      ; mirror of M23

* Break before make for the ground switches
* ground_p rises only once amp_off has opened the vcm switch of COS+, and
* falls with amp itself, so that vcm is not shorted to ground through the
* two switches. The thick NMOS reads the pixel-rail gate line into the
* core-rail node. ground_n does the same for COS- on the inverse phase.
M27  ground_p amp_b   vdd vdd   sg13_lv_pmos w=0.3u l=0.3u     ; weak pull-up, on while amp is high
M28  ground_p amp_b   vss vss   sg13_lv_nmos w=1u l=0.13u      ; releases the ground switch as soon as amp falls, before the vcm switch closes
M29  ground_p amp_off vss vss   sg13_hv_nmos w=0.3u l=0.45u    ; holds the ground switch off until the vcm switch has opened, narrow to limit the kick from its 3.6 V gate
M30  ground_n amp     vdd vdd   sg13_lv_pmos w=0.3u l=0.3u     ; mirror of M27 on the inverse phase
M31  ground_n amp     vss vss   sg13_lv_nmos w=1u l=0.13u      ; mirror of M28
M32  ground_n amp_on  vss vss   sg13_hv_nmos w=0.3u l=0.45u    ; mirror of M29
C15  ground_p vss cap_cmim w=3.6u l=3.6u                        ; 20 fF holds the gate node against the edges coupled in by M28 and M29
C16  ground_n vss cap_cmim w=3.6u l=3.6u                        ; mirror of C15

* CS+ and CS-, four units each, bottom plates to the column
C1   top_p bot_p cap_cmim w=9.1u l=9.1u   ; unit, 126 fF, CS and CF share it for the ratio
C2   top_p bot_p cap_cmim w=9.1u l=9.1u   ; unit
C3   top_p bot_p cap_cmim w=9.1u l=9.1u   ; unit
C4   top_p bot_p cap_cmim w=9.1u l=9.1u   ; unit
C5   top_n bot_n cap_cmim w=9.1u l=9.1u   ; unit
C6   top_n bot_n cap_cmim w=9.1u l=9.1u   ; unit
C7   top_n bot_n cap_cmim w=9.1u l=9.1u   ; unit
C8   top_n bot_n cap_cmim w=9.1u l=9.1u   ; unit

* CF+ from outn to inp and CF- from outp to inn, two units each
C9   inp outn cap_cmim w=9.1u l=9.1u    ; unit
C10  inp outn cap_cmim w=9.1u l=9.1u    ; unit
C11  inn outp cap_cmim w=9.1u l=9.1u    ; unit
C12  inn outp cap_cmim w=9.1u l=9.1u    ; unit

* Range-shift capacitors
C13  inp cos_p cap_cmim w=7.7u l=7.7u    ; COS+, 90 fF, 0.36 CF for a 0.2 V shift per side at vcm 0.55 V
C14  inn cos_n cap_cmim w=7.7u l=7.7u    ; COS-, same geometry

* Wire-load estimates
CW1  bot_p vss cparasitic C=10f       ; wire-load estimate, CS+ bottom plate and column routing
CW2  bot_n vss cparasitic C=10f       ; wire-load estimate, CS- bottom plate and column routing
CW3  top_p vss cparasitic C=3f        ; wire-load estimate, CS+ top plate
CW4  top_n vss cparasitic C=3f        ; wire-load estimate, CS- top plate
CW5  inp   vss cparasitic C=3f        ; wire-load estimate, OTA input route
CW6  inn   vss cparasitic C=3f        ; wire-load estimate, OTA input route
CW7  amp_on  vss cparasitic C=5f      ; wire-load estimate, amp gate line across the network
CW8  amp_off vss cparasitic C=5f      ; wire-load estimate, amp gate line across the network
