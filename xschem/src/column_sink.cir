* ---------------------------------------------------------------------------
* column_sink.cir  cascoded column current sink
* ---------------------------------------------------------------------------
.cell column_sink col vddpix vss

* Reference string, eleven equal segments
R1   vddpix ref_1  vss rhigh w=0.5u l=75u b=0     ; 225 kOhm, the string sets about 1 uA at tt
R2   ref_1  ref_2  vss rhigh w=0.5u l=75u b=0     ; segment
R3   ref_2  ref_3  vss rhigh w=0.5u l=75u b=0     ; segment
R4   ref_3  ref_4  vss rhigh w=0.5u l=75u b=0     ; segment
R5   ref_4  ref_5  vss rhigh w=0.5u l=75u b=0     ; segment
R6   ref_5  ref_6  vss rhigh w=0.5u l=75u b=0     ; segment
R7   ref_6  ref_7  vss rhigh w=0.5u l=75u b=0     ; segment
R8   ref_7  ref_8  vss rhigh w=0.5u l=75u b=0     ; segment
R9   ref_8  ref_9  vss rhigh w=0.5u l=75u b=0     ; segment
R10  ref_9  bias_c vss rhigh w=0.5u l=75u b=0     ; segment
R11  bias_c bias_n vss rhigh w=0.5u l=75u b=0     ; last segment lifts the cascode gate by an eleventh of the string drop

* Reference pair
M1   ref_mid bias_n vss     vss sg13_hv_nmos w=4u l=2u   ; mirror unit, long for output resistance and matching
M2   bias_n  bias_c ref_mid vss sg13_hv_nmos w=4u l=1u   ; cascode unit, its gate sits one segment above bias_n

* Mirror gate filter
* The reference diode's noise would reach the column at about 300 uV rms over
* two samples, so the mirror gate is filtered well below the 3.8 MHz at which
* the double sampling stops rejecting it.
R12  bias_n bias_f vss rhigh w=0.5u l=150u b=0    ; 450 kOhm filter resistor, no DC current
C1   bias_f vss cap_cmim w=25.8u l=25.8u           ; 1 pF, corner at 350 kHz, settles in 0.5 us at power-up

* Output pair, ten units each
M3   sink_mid bias_f vss      vss sg13_hv_nmos w=40u l=2u ng=10 ; ten mirror units, 10 uA at tt
M4   col      bias_c sink_mid vss sg13_hv_nmos w=40u l=1u ng=10 ; ten cascode units

* Wire-load estimates
CW1  bias_f vss cparasitic C=5f                    ; wire-load estimate, gate line of the mirror
CW2  bias_c vss cparasitic C=5f                    ; wire-load estimate, gate line of the cascode
