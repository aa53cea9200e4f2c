* ---------------------------------------------------------------------------
* ota_core.cir  OTA with its common-mode feedback
* ---------------------------------------------------------------------------
.cell ota_core inp inn outp outn vcm ota_rst vdd vss

X1   inp inn outp outn cmfbn cmfbp ota_rst vdd vss ota   ; amplifier
X2   outp outn vcm cmfbn cmfbp vdd vss cmfb             ; common-mode sense and level shifters
