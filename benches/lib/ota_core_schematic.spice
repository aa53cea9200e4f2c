* ---------------------------------------------------------------------------
* ota_core_schematic.spice  OTA core built from its schematic subcells
* ---------------------------------------------------------------------------
* ota_core itself is simulated as extracted, and an extracted netlist has
* no device names. Benches that read the operating point of named devices
* include the schematic netlists of ota, cmfb and ota_bias and this wrapper,
* which joins them as the ota_core schematic does.

.subckt ota_core_schematic inp inn outp outn vcm ota_rst vdd vss
x1 inp inn outp outn cmfbn cmfbp vb6 vb7 ota_rst vdd vss ota
x2 outp outn vcm vbn cmfbn cmfbp vdd vss cmfb
x3 vcm vbn vb6 vb7 vdd vss ota_bias
.ends ota_core_schematic
