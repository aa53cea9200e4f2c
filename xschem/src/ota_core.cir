* ---------------------------------------------------------------------------
* ota_core.cir  OTA with its common-mode feedback
* ---------------------------------------------------------------------------
.cell ota_core inp inn outp outn vcm ota_rst vdd vss

X1   inp inn outp outn cmfbn cmfbp vb6 vb7 ota_rst vdd vss ota   ; amplifier
X2   outp outn vcm vbn cmfbn cmfbp vdd vss cmfb         ; common-mode sense and level shifters
X3   vcm vbn vb6 vb7 vdd vss ota_bias                    ; reference and cascode levels
