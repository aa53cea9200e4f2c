* ---------------------------------------------------------------------------
* column_sink.cir  cascoded column current sink
* ---------------------------------------------------------------------------
.cell column_sink col vddpix vss

* Reference string
* rppd rather than rhigh: rhigh's 25% process spread and -2300 ppm/K gave
* 5.8 to 17.2 uA over the corners, and the 17.2 uA at ff_hot took the knee
* that the mirror needs to trade for noise. rppd holds 7.4 to 12.1 uA.
R1   vddpix ref_1  vss rppd w=0.5u l=190u b=0     ; 97 kOhm, the string sets about 2.4 uA at tt
R2   ref_1  ref_2  vss rppd w=0.5u l=190u b=0     ; segment
R3   ref_2  ref_3  vss rppd w=0.5u l=190u b=0     ; segment
R4   ref_3  ref_4  vss rppd w=0.5u l=190u b=0     ; segment
R5   ref_4  ref_5  vss rppd w=0.5u l=190u b=0     ; segment
R6   ref_5  ref_6  vss rppd w=0.5u l=190u b=0     ; segment
R7   ref_6  ref_7  vss rppd w=0.5u l=190u b=0     ; segment
R8   ref_7  ref_8  vss rppd w=0.5u l=190u b=0     ; segment
R9   ref_8  ref_9  vss rppd w=0.5u l=190u b=0     ; segment
R10  ref_9  bias_c vss rppd w=0.5u l=247u b=0     ; 1.3 segments
R11  bias_c bias_n vss rppd w=0.5u l=133u b=0     ; 0.7 segment lifts the cascode gate; less gains no knee and leaves M3 less margin

* Reference pair, a quarter of the output pair
M1   ref_mid bias_n vss     vss sg13_hv_nmos w=6u l=4u   ; mirror unit, 4 um for low gm/Id
M2   bias_n  bias_c ref_mid vss sg13_hv_nmos w=20u l=1u ng=4 ; cascode, four units of M4

* Mirror gate filter
* The gate node's noise reaches the column as about kT/C over the two
* samples, unless the filter's corner lies far below 1/(2 pi 340 ns). The
* corner cannot go lower without slowing the power-up, so C1 is large.
R12  bias_n bias_f vss rhigh w=0.5u l=50u b=0     ; 150 kOhm filter resistor, no DC current
C1   bias_f vss cap_cmim w=44.7u l=44.7u          ; 3 pF, corner at 350 kHz; the first cut's 0.45 us keeps the power-up time

* Output pair
M3   sink_mid bias_f vss      vss sg13_hv_nmos w=24u l=4u ng=4  ; 9.6 uA at tt at a gm/Id of 9; lower costs more knee than it saves noise
M4   col      bias_c sink_mid vss sg13_hv_nmos w=80u l=1u ng=16 ; wide cascode keeps the knee at 0.27 V at ff_hot

* Wire-load estimates
CW1  bias_f vss cparasitic C=5f                    ; wire-load estimate, gate line of the mirror
CW2  bias_c vss cparasitic C=5f                    ; wire-load estimate, gate line of the cascode
